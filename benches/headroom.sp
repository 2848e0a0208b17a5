* rest level and swing of D, and the Z copies' drain voltages at the peaks
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
op
write headroom_zero.raw v(fw) v(vcmo) v(xmacro.xcore.d)

* positive peak: D high, the PMOS copy sources
alterparam offset=0.1
reset
op
write headroom_positive.raw v(fw) v(vcmo) v(xmacro.xcore.d) v(vdd) v(xmacro.xcore.xccii.pz)

* negative peak: D low, the NMOS copy sinks
alterparam offset=-0.1
reset
op
write headroom_negative.raw v(fw) v(vcmo) v(xmacro.xcore.d) v(xmacro.xcore.xccii.nz)
.endc
.end
