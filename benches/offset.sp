* full-wave offset at zero input, typical code and code 00000
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}

Vsrc vsrc 0 {vcm}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
tran 2n 6u
write offset_trimmed.raw v(fw) v(vcmo)

* repeat with no correction
alterparam trim0=0
alterparam trim1=0
alterparam trim2=0
alterparam trim3=0
alterparam trim4=0
reset
tran 2n 6u
write offset_untrimmed.raw v(fw) v(vcmo)
.endc
.end
