* full-wave output at 5 MHz against 200 kHz, 100 mV peak
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param frequency=200k

Vsrc vsrc 0 sin({vcm} 0.1 {frequency})
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
tran 5n 25u
write fw_flat_low.raw v(fw) v(vcmo)

* repeat at 5 MHz
alterparam frequency=5meg
reset
tran 0.2n 3u
write fw_flat_high.raw v(fw) v(vcmo)
.endc
.end
