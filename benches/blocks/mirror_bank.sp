* mirror_bank block testbench

* supplies
vdd vdd 0 {vdd}
vinject inject 0 {vdd}
vbias_rail bias_rail 0 {vdd}
vcmo vcmo 0 {vcm}

* bias current, pulled to vdd in power-down from 25 us and again from 37 us
* Power-down is released at 30 us and 39 us with 10 ns edges for the wake-up runs.
ibias ib_bank 0 pwl(0 10u 25u 10u 25.01u 0 30u 0 30.01u 10u 37u 10u 37.01u 0 39u 0 39.01u 10u)
spd ib_bank bias_rail pd 0 pullup
vpd pd 0 pwl(0 0 25u 0 25.01u 1.8 30u 1.8 30.01u 0 37u 0 37.01u 1.8 39u 1.8 39.01u 0)
.model pullup sw vt=0.9 vh=0.1 ron=100 roff=1e12

* rectifier cell drains: MD1 out of s, MD3 into n3, each idling at Iq = 0.1 uA
* Each lobe steps its own source to 100 uA while the other stays at Iq, so the
* ideal fw change is exactly 100 uA. Both go to zero in power-down, except that
* one lobe is held at 100 uA through each wake-up (positive, then negative).
iin s 0 dc 0.1u ac 0 pwl(0 0.1u 15u 0.1u 15.01u 100u 20u 100u 20.01u 0.1u 25u 0.1u 25.01u 0 38u 0 38.01u 100u)
iip inject n3 dc 0.1u ac 0 pwl(0 0.1u 5u 0.1u 5.01u 100u 10u 100u 10.01u 0.1u 25u 0.1u 25.01u 0 29u 0 29.01u 100u 37u 100u 37.01u 0)

* outputs: res_high_po to vcmo with 2 pF, current sensed at the pin
vsense_fw fw fw_load 0
vsense_hwp hwp hwp_load 0
vsense_hwn hwn hwn_load 0
xrfw fw_load vcmo 0 sky130_fd_pr__res_high_po W=2.85 L=7.8 mult=1
xrhwp hwp_load vcmo 0 sky130_fd_pr__res_high_po W=2.85 L=7.8 mult=1
xrhwn hwn_load vcmo 0 sky130_fd_pr__res_high_po W=2.85 L=7.8 mult=1
cfw fw_load 0 2p
chwp hwp_load 0 2p
chwn hwn_load 0 2p

xdut vdd 0 s n3 fw hwp hwn ib_bank mirror_bank

* Use Gear integration, because trapezoidal steps ring in the capacitor current sensed at each pin.
.option method=gear

.control
save v(s) v(n3) v(ib_bank) i(vdd) i(vsense_fw) i(vsense_hwp) i(vsense_hwn)
tran 5n 46u

* rest, positive lobe, negative lobe and power-down windows
meas tran average_s_v avg v(s) from=4u to=5u
meas tran average_n3_v avg v(n3) from=4u to=5u
meas tran average_s_v_lobe_p avg v(s) from=9u to=10u
meas tran average_n3_v_lobe_p avg v(n3) from=9u to=10u
meas tran average_s_v_lobe_n avg v(s) from=19u to=20u
meas tran average_n3_v_lobe_n avg v(n3) from=19u to=20u
meas tran average_fw_rest avg i(vsense_fw) from=4u to=5u
meas tran average_hwp_rest avg i(vsense_hwp) from=4u to=5u
meas tran average_hwn_rest avg i(vsense_hwn) from=4u to=5u
meas tran average_fw_p avg i(vsense_fw) from=9u to=10u
meas tran average_hwp_p avg i(vsense_hwp) from=9u to=10u
meas tran average_hwn_p avg i(vsense_hwn) from=9u to=10u
meas tran average_fw_n avg i(vsense_fw) from=19u to=20u
meas tran average_hwp_n avg i(vsense_hwp) from=19u to=20u
meas tran average_hwn_n avg i(vsense_hwn) from=19u to=20u
meas tran average_supply_rest avg i(vdd) from=4u to=5u
meas tran average_supply_pd avg i(vdd) from=27u to=29u

* derive gains and pedestals
let s_v = average_s_v
let n3_v = average_n3_v
let s_v_lobe_p = average_s_v_lobe_p
let n3_v_lobe_p = average_n3_v_lobe_p
let s_v_lobe_n = average_s_v_lobe_n
let n3_v_lobe_n = average_n3_v_lobe_n
let fw_rest_ua = average_fw_rest * 1e6
let hwp_rest_ua = average_hwp_rest * 1e6
let hwn_rest_ua = average_hwn_rest * 1e6
let fw_lobe_p_ua = average_fw_p * 1e6
let hwp_lobe_p_ua = average_hwp_p * 1e6
let hwn_lobe_p_ua = average_hwn_p * 1e6
let fw_lobe_n_ua = average_fw_n * 1e6
let hwp_lobe_n_ua = average_hwp_n * 1e6
let hwn_lobe_n_ua = average_hwn_n * 1e6
let gain_fw_p = (average_fw_p - average_fw_rest) / 100u
let gain_fw_n = (average_fw_n - average_fw_rest) / 100u
let gain_hwp_p = (average_hwp_p - average_hwp_rest) / 100u
let gain_hwn_n = (average_hwn_rest - average_hwn_n) / 100u
let lobe_asymmetry_pct = 100 * (gain_fw_p - gain_fw_n) / ((gain_fw_p + gain_fw_n) / 2)
let pedestal_fw_ua = fw_rest_ua - 0.2
let pedestal_hwp_ua = hwp_rest_ua - 0.1
let pedestal_hwn_ua = hwn_rest_ua + 0.1
let leak_hwn_lobe_p_ua = hwn_lobe_p_ua + 0.1
let idd_ua = -average_supply_rest * 1e6
let idd_pd_ua = -average_supply_pd * 1e6

* report large-signal figures
foreach name s_v n3_v s_v_lobe_p n3_v_lobe_p s_v_lobe_n n3_v_lobe_n fw_rest_ua hwp_rest_ua hwn_rest_ua fw_lobe_p_ua hwp_lobe_p_ua hwn_lobe_p_ua fw_lobe_n_ua hwp_lobe_n_ua hwn_lobe_n_ua gain_fw_p gain_fw_n gain_hwp_p gain_hwn_n lobe_asymmetry_pct pedestal_fw_ua pedestal_hwp_ua pedestal_hwn_ua leak_hwn_lobe_p_ua idd_ua idd_pd_ua
  print $name
end

* wake-up: settled values over the last microsecond of each window
meas tran settled_fw_wake_p avg i(vsense_fw) from=36u to=37u
meas tran settled_hwp_wake_p avg i(vsense_hwp) from=36u to=37u
meas tran settled_hwn_wake_p avg i(vsense_hwn) from=36u to=37u
meas tran settled_fw_wake_n avg i(vsense_fw) from=45u to=46u
meas tran settled_hwp_wake_n avg i(vsense_hwp) from=45u to=46u
meas tran settled_hwn_wake_n avg i(vsense_hwn) from=45u to=46u

* find the last time any output is 1 uA (1 % of the lobe) from its settled value
let window_p = (time gt 30u) * (time lt 37u)
let window_n = (time gt 39u) * (time lt 46u)
let error_fw_p = abs(i(vsense_fw) - settled_fw_wake_p)
let error_hwp_p = abs(i(vsense_hwp) - settled_hwp_wake_p)
let error_hwn_p = abs(i(vsense_hwn) - settled_hwn_wake_p)
let error_fw_n = abs(i(vsense_fw) - settled_fw_wake_n)
let error_hwp_n = abs(i(vsense_hwp) - settled_hwp_wake_n)
let error_hwn_n = abs(i(vsense_hwn) - settled_hwn_wake_n)
let error_pair_p = (error_fw_p + error_hwp_p + abs(error_fw_p - error_hwp_p)) / 2
let error_all_p = (error_pair_p + error_hwn_p + abs(error_pair_p - error_hwn_p)) / 2 * window_p
let error_pair_n = (error_fw_n + error_hwp_n + abs(error_fw_n - error_hwp_n)) / 2
let error_all_n = (error_pair_n + error_hwn_n + abs(error_pair_n - error_hwn_n)) / 2 * window_n
meas tran settle_time_p when error_all_p = 1u cross=last
meas tran settle_time_n when error_all_n = 1u cross=last
let wake_p_us = (settle_time_p - 30.005u) * 1e6
let wake_n_us = (settle_time_n - 39.005u) * 1e6
let wake_us = (wake_p_us + wake_n_us + abs(wake_p_us - wake_n_us)) / 2
print wake_p_us wake_n_us wake_us

* small-signal current into s, then into n3, read at fw
save i(vsense_fw) i(vsense_hwp) i(vsense_hwn)
alter iin acmag = 1
ac dec 40 100k 1g
let transfer = mag(i(vsense_fw))
let corner_level = transfer[0] / sqrt(2)
meas ac pole_s_to_fw_hz when transfer = corner_level fall=1
let phase_s = ph(i(vsense_fw))
meas ac phase_s_1mhz find phase_s at=1meg
let pole_s_to_fw_mhz = pole_s_to_fw_hz / 1e6
let delay_s_to_fw_ns = -phase_s_1mhz / (2 * pi * 1e6) * 1e9
meas ac transfer_s_max max transfer
let peaking_s_to_fw_db = 20 * log10(transfer_s_max / transfer[0])
let transfer_hwn = mag(i(vsense_hwn))
let corner_level_hwn = transfer_hwn[0] / sqrt(2)
meas ac pole_s_to_hwn_hz when transfer_hwn = corner_level_hwn fall=1
let pole_s_to_hwn_mhz = pole_s_to_hwn_hz / 1e6
let phase_s_hwn = ph(-i(vsense_hwn))
meas ac phase_s_hwn_1mhz find phase_s_hwn at=1meg
let delay_s_to_hwn_ns = -phase_s_hwn_1mhz / (2 * pi * 1e6) * 1e9
print pole_s_to_fw_mhz delay_s_to_fw_ns peaking_s_to_fw_db pole_s_to_hwn_mhz delay_s_to_hwn_ns
set delay_s_fw = "$&delay_s_to_fw_ns"
set delay_s_hwn = "$&delay_s_to_hwn_ns"

alter iin acmag = 0
alter iip acmag = 1
ac dec 40 100k 1g
let transfer = mag(i(vsense_fw))
let corner_level = transfer[0] / sqrt(2)
meas ac pole_n3_to_fw_hz when transfer = corner_level fall=1
let phase_n3 = ph(i(vsense_fw))
meas ac phase_n3_1mhz find phase_n3 at=1meg
let pole_n3_to_fw_mhz = pole_n3_to_fw_hz / 1e6
let delay_n3_to_fw_ns = -phase_n3_1mhz / (2 * pi * 1e6) * 1e9
meas ac transfer_n3_max max transfer
let peaking_n3_to_fw_db = 20 * log10(transfer_n3_max / transfer[0])
let transfer_hwp = mag(i(vsense_hwp))
let corner_level_hwp = transfer_hwp[0] / sqrt(2)
meas ac pole_n3_to_hwp_hz when transfer_hwp = corner_level_hwp fall=1
let pole_n3_to_hwp_mhz = pole_n3_to_hwp_hz / 1e6
meas ac transfer_hwp_max max transfer_hwp
let peaking_n3_to_hwp_db = 20 * log10(transfer_hwp_max / transfer_hwp[0])
let phase_n3_hwp = ph(i(vsense_hwp))
meas ac phase_n3_hwp_1mhz find phase_n3_hwp at=1meg
let delay_n3_to_hwp_ns = -phase_n3_hwp_1mhz / (2 * pi * 1e6) * 1e9
print pole_n3_to_fw_mhz delay_n3_to_fw_ns peaking_n3_to_fw_db pole_n3_to_hwp_mhz peaking_n3_to_hwp_db delay_n3_to_hwp_ns

* one pole a mirror at its standing current, from each mirror's own share of the group delay
* CM5 and CM6 carry only the standing current and no signal, so the wake-up
* figure stands for their speed.
let pole_cm1_mhz = 1e3 / (2 * pi * $delay_s_fw)
let pole_cm2_mhz = 1e3 / (2 * pi * (delay_n3_to_fw_ns - $delay_s_fw))
let pole_cm3_mhz = 1e3 / (2 * pi * ($delay_s_hwn - $delay_s_fw))
let pole_cm4_mhz = 1e3 / (2 * pi * (delay_n3_to_hwp_ns - delay_n3_to_fw_ns + $delay_s_fw))
print pole_cm1_mhz pole_cm2_mhz pole_cm3_mhz pole_cm4_mhz

.endc

.end
