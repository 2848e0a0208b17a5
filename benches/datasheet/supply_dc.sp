* supply and reference pin currents with a DC input
.include $ROOT/benches/datasheet/pins_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd_pin vss_pin vin_pin vcm_pin vcmo_pin ibias_pin pd_pin trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin
+ fw_pin hwp_pin hwn_pin rectifier

.save i(vpin_vdd) i(vpin_vss) i(vpin_vcm) i(vpin_vcmo) v(vin) v(vcm) v(fw) v(vcmo)

.control
* Run at zero input
tran 5n 10u
write supply_dc_zero.raw

* Run at +100 mV
alterparam offset=0.1
reset
tran 5n 10u
write supply_dc_plus100.raw

* Run at +300 mV, three times the rated peak
alterparam offset=0.3
reset
tran 5n 10u
write supply_dc_plus300.raw

* Run at -100 mV and -300 mV
alterparam offset=-0.1
reset
tran 5n 10u
write supply_dc_minus100.raw
alterparam offset=-0.3
reset
tran 5n 10u
write supply_dc_minus300.raw
.endc
.end
