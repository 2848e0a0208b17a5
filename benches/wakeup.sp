* wake-up from power-down at +100 mV DC input
.include $ROOT/benches/macro_fixture.sp
.param pd_start=1 pd_end=0 pd_time=2u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}

Vsrc vsrc 0 {vcm+0.1}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
tran 2n 30u
write wakeup.raw v(fw) v(hwp) v(hwn) v(vcmo) v(pd_src)
.endc
.end
