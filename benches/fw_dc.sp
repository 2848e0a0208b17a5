* full-wave output at 100 mV peak and 1 MHz, typical trim code
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}

Vsrc vsrc 0 sin({vcm} 0.1 1meg)
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
tran 1n 8u
write fw_dc.raw v(fw) v(hwp) v(hwn) v(vcmo) v(vin) v(vcm)
.endc
.end
