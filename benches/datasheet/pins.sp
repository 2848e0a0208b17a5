* current of every macro pin at zero input, 100 mV peak at 1 MHz, and in power-down
.include $ROOT/benches/datasheet/pins_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param amplitude=0

Vsrc vsrc 0 sin({vcm} {amplitude} 1meg)
Xmacro vdd_pin vss_pin vin_pin vcm_pin vcmo_pin ibias_pin pd_pin trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin
+ fw_pin hwp_pin hwn_pin rectifier

.save i(vpin_vdd) i(vpin_vss) i(vpin_vin) i(vpin_vcm) i(vpin_vcmo) i(vpin_ibias) i(vpin_pd)
+ i(vpin_trim0) i(vpin_trim1) i(vpin_trim2) i(vpin_trim3) i(vpin_trim4)
+ i(vpin_fw) i(vpin_hwp) i(vpin_hwn) v(vin) v(pd)

.control
* Run at zero input
tran 5n 10u
write pins_zero.raw

* Run at 100 mV peak and 1 MHz
alterparam amplitude=0.1
reset
tran 1n 8u
write pins_signal.raw

* Run in power-down from the start, at zero input
alterparam amplitude=0
alterparam pd_start=1
alterparam pd_end=1
reset
tran 5n 10u
write pins_powerdown.raw
.endc
.end
