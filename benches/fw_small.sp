* incremental full-wave output at 10 mV peak and 1 MHz
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param amplitude=0.01

Vsrc vsrc 0 sin({vcm} {amplitude} 1meg)
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
tran 1n 8u
write fw_small_signal.raw v(fw) v(vcmo)

* repeat at zero input
alterparam amplitude=0
reset
tran 1n 8u
write fw_small_zero.raw v(fw) v(vcmo)
.endc
.end
