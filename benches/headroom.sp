* rest level and swing of D, and the Z copies' drain voltages at the peaks
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.control
op
let d_rest_v = v(xmacro.xcore.d)
print d_rest_v

* positive peak: D high, the PMOS copy sources
alterparam offset=0.1
reset
op
let d_positive_v = v(xmacro.xcore.d)
let z_pmos_main_vsd_v = v(vdd) - v(xmacro.xcore.xccii.pz)
let z_pmos_cascode_vsd_v = v(xmacro.xcore.xccii.pz) - v(xmacro.xcore.d)
print d_positive_v z_pmos_main_vsd_v z_pmos_cascode_vsd_v

* negative peak: D low, the NMOS copy sinks
alterparam offset=-0.1
reset
op
let d_negative_v = v(xmacro.xcore.d)
let z_nmos_cascode_vds_v = v(xmacro.xcore.d) - v(xmacro.xcore.xccii.nz)
let z_nmos_main_vds_v = v(xmacro.xcore.xccii.nz)
print d_negative_v z_nmos_cascode_vds_v z_nmos_main_vds_v
.endc
.end
