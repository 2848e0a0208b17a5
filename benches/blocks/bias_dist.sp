bias_dist block testbench

* Power the receivers apart from the block
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* Drive the bench current
ibench 0 ibias 10u
rbench ibias 0 10meg

* Release power-down at 2 us
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pd_source pd 1k

xdut vdd 0 ibias pd ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac vrect bias_dist

* Load each bias line with its receiver diode
vm_ccii load_ccii ib_ccii 0
xload_ccii load_ccii load_ccii vload vload sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vm_loop_n load_loop_n ib_loop_n 0
xload_loop_n load_loop_n load_loop_n vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
vm_bank load_bank ib_bank 0
xload_bank load_bank load_bank vload vload sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vm_dac load_dac ib_dac 0
xload_dac load_dac load_dac vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vm_loop_p ib_loop_p load_loop_p 0
xload_loop_p load_loop_p load_loop_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* Load vrect with the loop currents and step it by 100 nA at 9 us
iloop_p 0 vrect 1u
iloop_n vrect 0 1u
cvrect vrect 0 0.5p
istep vrect 0 pwl(0 0 9u 0 9.01u 100n)

* Use Gear integration, because trapezoidal steps ring in the currents sensed at
* each receiver and read as a late wake-up.
.option method=gear

.control
save i(vdd) i(vm_ccii) i(vm_loop_n) i(vm_loop_p) i(vm_bank) i(vm_dac) v(vrect) v(ibias) v(ib_ccii) v(ib_loop_n) v(ib_loop_p) v(ib_bank) v(ib_dac)
echo "running the transient"
tran 2n 10u

* Average over windows, because a failed meas would keep a stale value
echo "measuring power-down state"
let pd_window = (time ge 1.5u) * (time le 1.9u)
let pd_count = mean(pd_window)
let idd_pd_ua = -1e6 * mean(i(vdd) * pd_window) / pd_count
let ibias_pd_v = mean(v(ibias) * pd_window) / pd_count
let ib_ccii_pd_v = mean(v(ib_ccii) * pd_window) / pd_count
let ib_loop_n_pd_v = mean(v(ib_loop_n) * pd_window) / pd_count
let ib_loop_p_pd_v = mean(v(ib_loop_p) * pd_window) / pd_count
let ib_bank_pd_v = mean(v(ib_bank) * pd_window) / pd_count
let ib_dac_pd_v = mean(v(ib_dac) * pd_window) / pd_count
let vrect_pd_v = mean(v(vrect) * pd_window) / pd_count

echo "measuring rest state"
let rest_window = (time ge 8u) * (time le 9u)
let rest_count = mean(rest_window)
let idd_ua = -1e6 * mean(i(vdd) * rest_window) / rest_count
let i_ccii_ua = 1e6 * mean(i(vm_ccii) * rest_window) / rest_count
let i_loop_n_ua = 1e6 * mean(i(vm_loop_n) * rest_window) / rest_count
let i_loop_p_ua = 1e6 * mean(i(vm_loop_p) * rest_window) / rest_count
let i_bank_ua = 1e6 * mean(i(vm_bank) * rest_window) / rest_count
let i_dac_ua = 1e6 * mean(i(vm_dac) * rest_window) / rest_count
let idd_internal_ua = idd_ua - i_loop_p_ua
let vrect_v = mean(v(vrect) * rest_window) / rest_count
let ib_ccii_rest_v = mean(v(ib_ccii) * rest_window) / rest_count
let ib_loop_n_rest_v = mean(v(ib_loop_n) * rest_window) / rest_count
let ib_loop_p_rest_v = mean(v(ib_loop_p) * rest_window) / rest_count
let ib_bank_rest_v = mean(v(ib_bank) * rest_window) / rest_count
let ib_dac_rest_v = mean(v(ib_dac) * rest_window) / rest_count

* Measure the vrect step
let step_window = (time ge 9.8u) * (time le 10u)
let vrect_step_mv = 1e3 * (mean(v(vrect) * step_window) / mean(step_window) - vrect_v)
let after_step = time ge 9u
let vrect_step_peak_mv = 1e3 * vecmax(abs(v(vrect) - vrect_v) * after_step)

* Find the last time before 9 us that a value lies outside 1 % of rest
echo "measuring wake-up"
let wake_window = time lt 9u
let out_ccii = abs(1e6 * i(vm_ccii) - i_ccii_ua) gt 0.01 * abs(i_ccii_ua)
let out_loop_n = abs(1e6 * i(vm_loop_n) - i_loop_n_ua) gt 0.01 * abs(i_loop_n_ua)
let out_loop_p = abs(1e6 * i(vm_loop_p) - i_loop_p_ua) gt 0.01 * abs(i_loop_p_ua)
let out_bank = abs(1e6 * i(vm_bank) - i_bank_ua) gt 0.01 * abs(i_bank_ua)
let out_dac = abs(1e6 * i(vm_dac) - i_dac_ua) gt 0.01 * abs(i_dac_ua)
let out_any = (out_ccii + out_loop_n + out_loop_p + out_bank + out_dac) gt 0
let wake_us = 1e6 * (vecmax(time * out_any * wake_window) - 2.005u)
let out_vrect = abs(v(vrect) - vrect_v) gt 0.01 * abs(vrect_v)
let vrect_wake_us = 1e6 * (vecmax(time * out_vrect * wake_window) - 2.005u)

echo "i_ccii_ua = $&i_ccii_ua"
echo "i_loop_n_ua = $&i_loop_n_ua"
echo "i_loop_p_ua = $&i_loop_p_ua"
echo "i_bank_ua = $&i_bank_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "vrect_v = $&vrect_v"
echo "vrect_step_mv = $&vrect_step_mv"
echo "vrect_step_peak_mv = $&vrect_step_peak_mv"
echo "idd_ua = $&idd_ua"
echo "idd_internal_ua = $&idd_internal_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "ibias_pd_v = $&ibias_pd_v"
echo "ib_ccii_pd_v = $&ib_ccii_pd_v"
echo "ib_loop_n_pd_v = $&ib_loop_n_pd_v"
echo "ib_loop_p_pd_v = $&ib_loop_p_pd_v"
echo "ib_bank_pd_v = $&ib_bank_pd_v"
echo "ib_dac_pd_v = $&ib_dac_pd_v"
echo "vrect_pd_v = $&vrect_pd_v"
echo "ib_ccii_rest_v = $&ib_ccii_rest_v"
echo "ib_loop_n_rest_v = $&ib_loop_n_rest_v"
echo "ib_loop_p_rest_v = $&ib_loop_p_rest_v"
echo "ib_bank_rest_v = $&ib_bank_rest_v"
echo "ib_dac_rest_v = $&ib_dac_rest_v"
echo "wake_us = $&wake_us"
echo "vrect_wake_us = $&vrect_wake_us"
.endc

.end
