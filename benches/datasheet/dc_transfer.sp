* DC transfer of the three outputs, input swept 120 mV either side of vcm
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}

* Drive the input as an offset on the common mode
Vcommon common 0 {vcm}
Vsrc vsrc common 0
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
dc vsrc -0.12 0.12 1m
write dc_transfer.raw v(fw) v(hwp) v(hwn) v(vcmo) v(vin)
.endc
.end
