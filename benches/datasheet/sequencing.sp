* power sequencing: vcm, vcmo and vin at 0.9 V before vdd ramps up
.include $ROOT/top/rectifier.sp
.include $ROOT/top/wire_loads.sp
.include $ROOT/top/trim_code.sp
.param ramp_start=2u ramp_time=40u

* References and input up from the start, through the bench's routes
Vref ref 0 {vcm}
Rvcm ref vcm 1
Rvcmo ref vcmo 1
Rsrc ref vin 1k

* Supply and bias current ramp together after the references; the bias
* current follows the supply, as a mirror on the same supply would
Vdd vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Ibias 0 ibias pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} 10u)

* Power-down low and trim at the typical code, levels that follow the supply
Epd pd 0 vdd 0 0
Etrim0 trim0 0 vdd 0 {trim_t0}
Etrim1 trim1 0 vdd 0 {trim_t1}
Etrim2 trim2 0 vdd 0 {trim_t2}
Etrim3 trim3 0 vdd 0 {trim_t3}
Etrim4 trim4 0 vdd 0 {trim_t4}

* Output loads
Cfw fw 0 2p
Chwp hwp 0 2p
Chwn hwn 0 2p

* Current senses, positive into the macro pin
Vpin_vdd vdd vdd_pin 0
Vpin_vcm vcm vcm_pin 0
Vpin_vcmo vcmo vcmo_pin 0
Vpin_vin vin vin_pin 0
Xmacro vdd_pin 0 vin_pin vcm_pin vcmo_pin ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

.save v(vdd) i(vpin_vdd) i(vpin_vcm) i(vpin_vcmo) i(vpin_vin) v(fw) v(hwp) v(hwn) v(vcmo)

.control
tran 10n 50u
write sequencing.raw
.endc
.end
