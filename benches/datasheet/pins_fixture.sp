* Macro pins as the bench drives and loads them, each pin through a current sense

.include $ROOT/top/rectifier.sp
.include $ROOT/top/wire_loads.sp
.include $ROOT/top/trim_code.sp

* Supply and bench references
Vdd vdd 0 {vdd}
Vref ref 0 {vcm}
Rvcm ref vcm 1
Rvcmo ref vcmo 1

* Bias current from its own bench supply, so idd is the macro's alone
Vbench bench 0 {vdd}
Ibias bench ibias 10u
Rbias bench ibias 10meg

* Input source through 1 kohm (the deck drives vsrc)
Rsrc vsrc vin 1k

* Power-down and trim through 1 kohm with 10 ns edges
Vpd pd_src 0 pwl(0 {pd_start*vdd} {pd_time} {pd_start*vdd} {pd_time+10n} {pd_end*vdd})
Rpd pd_src pd 1k
Vtrim0 trim0_src 0 {trim0*vdd}
Vtrim1 trim1_src 0 {trim1*vdd}
Vtrim2 trim2_src 0 {trim2*vdd}
Vtrim3 trim3_src 0 {trim3*vdd}
Vtrim4 trim4_src 0 {trim4*vdd}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k

* Output loads
Cfw fw 0 2p
Chwp hwp 0 2p
Chwn hwn 0 2p

* Current senses, positive into the macro pin (the deck connects the *_pin nodes)
Vpin_vdd vdd vdd_pin 0
Vpin_vss 0 vss_pin 0
Vpin_vin vin vin_pin 0
Vpin_vcm vcm vcm_pin 0
Vpin_vcmo vcmo vcmo_pin 0
Vpin_ibias ibias ibias_pin 0
Vpin_pd pd pd_pin 0
Vpin_trim0 trim0 trim0_pin 0
Vpin_trim1 trim1 trim1_pin 0
Vpin_trim2 trim2 trim2_pin 0
Vpin_trim3 trim3 trim3_pin 0
Vpin_trim4 trim4 trim4_pin 0
Vpin_fw fw fw_pin 0
Vpin_hwp hwp hwp_pin 0
Vpin_hwn hwn hwn_pin 0
