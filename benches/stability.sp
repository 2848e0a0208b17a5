* ccii loop gain broken at xs, X currents of 0 and +/-100 uA
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn x xs rectifier_core

* Break the loop for ac only: x reaches xs at dc through the inductor
Lbreak x xs_dc 1t
Cbreak xs_dc 0 1t
Vinject xs xs_dc dc 0 ac 1

.control
ac dec 20 1 2g
write stability_zero.raw v(x)

* repeat at +100 mV and -100 mV
alterparam offset=0.1
reset
ac dec 20 1 2g
write stability_positive.raw v(x)
alterparam offset=-0.1
reset
ac dec 20 1 2g
write stability_negative.raw v(x)
.endc
.end
