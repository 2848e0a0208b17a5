* ccii block testbench

* Set supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* Drive y through the 1 kohm source of the vin pin, stepping to +100 mV at 3 us
Vin vin_static 0 {vcm} AC 0
Vstep vin vin_static PWL(0 0 3u 0 3.1u 0.1)
Rsource vin y 1k

* Sink the bias current and drop it while pd is high, as the bias block does
Ibias ib 0 PWL(0 10u 6u 10u 6.01u 0 13u 0 13.01u 10u)
Vpd pd_source 0 PWL(0 0 6u 0 6.01u 1.8 13u 1.8 13.01u 0)
Rpd pd_source pd 1k

* Place the cell, probe the x current and open the loop at xs
Xdut vdd 0 y xs x_pin z ib pd ccii
Vprobe x_pin x 0
Vloop xs x 0 AC 0
Iinject 0 x 0 AC 0
XRin x vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.25 mult=1

* Load z like the rectifier input
Rz z z_source 10
Cz z 0 0.3p
Vz z_source 0 {vcm}

.save v(vdd) i(vdd) i(vz) i(vprobe) v(x) v(xs) v(y) v(vcm)
+ v(xdut.pgate) v(xdut.ngate) v(xdut.vcp) v(xdut.vcn) v(ib) v(xdut.pz)

.control
set wr_singlescale

* Read the rest point at zero input
op
let vdd_value = v(vdd)
let vcm_value = v(vcm)
set vdd_value = "$&vdd_value"
set vcm_value = "$&vcm_value"
let offset_ua = 1e6 * i(vz)
echo "rest_x_v = $&v(x)"
echo "rest_pgate_v = $&v(xdut.pgate)"
echo "rest_ngate_v = $&v(xdut.ngate)"
echo "rest_vcp_v = $&v(xdut.vcp)"
echo "rest_vcn_v = $&v(xdut.vcn)"
echo "rest_ib_v = $&v(ib)"
echo "offset_ua = $&offset_ua"

* Read the quiescent X current and the class-AB pair currents at rest
let x_quiescent_ua = 1e6 * abs(@m.xdut.xmpx.msky130_fd_pr__pfet_01v8_lvt[id])
let x_quiescent_n_ua = 1e6 * abs(@m.xdut.xmnx.msky130_fd_pr__nfet_01v8_lvt[id])
let pair_p_ua = 1e6 * abs(@m.xdut.xmap2.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_n_ua = 1e6 * abs(@m.xdut.xman1.msky130_fd_pr__nfet_01v8_lvt[id])
let replica_p_ua = 1e6 * abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_n_ua = 1e6 * abs(@m.xdut.xmnr.msky130_fd_pr__nfet_01v8_lvt[id])
let zero_z_minus_x_ua = 1e6 * (i(vz) - i(vprobe))
echo "x_quiescent_ua = $&x_quiescent_ua"
echo "x_quiescent_n_ua = $&x_quiescent_n_ua"
echo "pair_p_ua = $&pair_p_ua"
echo "pair_n_ua = $&pair_n_ua"
echo "replica_p_ua = $&replica_p_ua"
echo "replica_n_ua = $&replica_n_ua"
echo "zero_z_ua = $&offset_ua"
echo "zero_z_minus_x_ua = $&zero_z_minus_x_ua"

* Check that every current-carrying device is saturated at zero input and at +/-100 mV
* MAP1, MAP3, MAN2 and MAN4 are left out: each is the source half of a split
* class-AB device and works in triode under its saturated drain half. MS15 is
* left out too, a switch that is on while the cell runs.
set saturation_margin = 10
foreach step 0 0.1 -0.1
  let vin_point = $vcm_value + $step
  alter vin dc = $&vin_point
  op
  let point_margin_v = 10
  set point_device = none
  foreach device xmb3 xmt xmt2 xmb16 xmn7 xmn8 xmn9 xmn10 xmb5 xmb6 xmb8 xmcn2 xmcn xmw1 xmw2 xmbd xmnxc xmnzc
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < point_margin_v
      let point_margin_v = margin
      set point_device = $device
    end
  end
  foreach device xm1 xm2 xman1 xman3 xmnr xmnx xmnz
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if margin < point_margin_v
      let point_margin_v = margin
      set point_device = $device
    end
  end
  foreach device xmb1 xmb2 xmp3 xmp4 xmb4 xmcp xmb7 xmb9 xmls1 xmls2 xmb11 xmwp xmb10 xmb12 xmb13 xmb14 xmb15 xmp3w xmp4w xmpxc xmpzc
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < point_margin_v
      let point_margin_v = margin
      set point_device = $device
    end
  end
  foreach device xmp5 xmp5b xmp6 xmap2 xmap4 xmpr xmcp2 xmpx xmpz
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < point_margin_v
      let point_margin_v = margin
      set point_device = $device
    end
  end
  echo "least saturation margin $&point_margin_v V on $point_device at $step V in"
  if point_margin_v < $saturation_margin
    set saturation_margin = "$&point_margin_v"
  end
end
echo "saturation_margin_v = $saturation_margin"
alter vin dc = $vcm_value

* Measure the PMOS copy at +100 mV and at z = vdd - 0.40 V
alter vin dc = $vcm_value + 0.1
op
let z_positive = i(vz)
set z_positive = "$&z_positive"
let x_positive_ua = 1e6 * i(vprobe)
let vin_full_positive = $vcm_value + 0.1 * 100 / x_positive_ua
set vin_full_positive = "$&vin_full_positive"
let alpha_p = i(vz) / i(vprobe)
set alpha_p = "$&alpha_p"
echo "x_positive_ua = $&x_positive_ua"
echo "alpha_p = $&alpha_p"
alter vz dc = $vdd_value - 0.4
op
let compliance_high_error_pct = 100 * (i(vz) / $z_positive - 1)
echo "compliance_high_error_pct = $&compliance_high_error_pct"
alter vz dc = $vcm_value

* Measure the NMOS copy at -100 mV and at z = 0.45 V
alter vin dc = $vcm_value - 0.1
op
let z_negative = i(vz)
set z_negative = "$&z_negative"
let x_negative_ua = 1e6 * i(vprobe)
let vin_full_negative = $vcm_value + 0.1 * 100 / x_negative_ua
set vin_full_negative = "$&vin_full_negative"
let alpha_n = i(vz) / i(vprobe)
let alpha_difference_pct = 100 * ($alpha_p - alpha_n)
echo "x_negative_ua = $&x_negative_ua"
echo "alpha_n = $&alpha_n"
echo "alpha_difference_pct = $&alpha_difference_pct"
alter vz dc = 0.45
op
let compliance_low_error_pct = 100 * (i(vz) / $z_negative - 1)
echo "compliance_low_error_pct = $&compliance_low_error_pct"
alter vz dc = $vcm_value

* Repeat both compliance points at exactly 100 uA of x current, since R_in moves with the corner
alter vin dc = $vin_full_positive
op
let x_full_positive_ua = 1e6 * i(vprobe)
echo "x_full_positive_ua = $&x_full_positive_ua"
let z_full = i(vz)
set z_full = "$&z_full"
alter vz dc = $vdd_value - 0.4
op
let compliance_high_100ua_error_pct = 100 * (i(vz) / $z_full - 1)
echo "compliance_high_100ua_error_pct = $&compliance_high_100ua_error_pct"
alter vz dc = $vcm_value
alter vin dc = $vin_full_negative
op
let x_full_negative_ua = 1e6 * i(vprobe)
echo "x_full_negative_ua = $&x_full_negative_ua"
let z_full = i(vz)
set z_full = "$&z_full"
alter vz dc = 0.45
op
let compliance_low_100ua_error_pct = 100 * (i(vz) / $z_full - 1)
echo "compliance_low_100ua_error_pct = $&compliance_low_100ua_error_pct"
alter vz dc = $vcm_value

* Check the Z copies and their cascodes at zero input
alter vin dc = $vcm_value
op
let z_zero_margin_v = min(abs(@m.xdut.xmpz.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpz.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xmpzc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpzc.msky130_fd_pr__pfet_01v8[vdsat]))
let z_zero_margin_v = min(z_zero_margin_v, abs(@m.xdut.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let z_zero_margin_v = min(z_zero_margin_v, abs(@m.xdut.xmnzc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnzc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "z_zero_margin_v = $&z_zero_margin_v"

* Check the PMOS copy at +120 uA with z at 1.3 V, the 0.9 V rest of D plus its hot swing
let vin_peak = $vcm_value + 1.2 * ($vin_full_positive - $vcm_value)
alter vin dc = $&vin_peak
alter vz dc = 1.3
op
let z_peak_current_ua = 1e6 * i(vz)
echo "z_peak_positive_ua = $&z_peak_current_ua"
let margin_mpz_peak_v = abs(@m.xdut.xmpz.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpz.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpzc_peak_v = abs(@m.xdut.xmpzc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpzc.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_mpz_peak_v = $&margin_mpz_peak_v"
echo "margin_mpzc_peak_v = $&margin_mpzc_peak_v"
let vdsat_mpz_peak_v = abs(@m.xdut.xmpz.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_mpzc_peak_v = abs(@m.xdut.xmpzc.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_mpz_peak_v = v(vdd) - v(xdut.pz)
let vsg_mpzc_peak_v = v(xdut.pz) - v(xdut.vcp)
echo "vdsat_mpz_peak_v = $&vdsat_mpz_peak_v"
echo "vdsat_mpzc_peak_v = $&vdsat_mpzc_peak_v"
echo "vsd_mpz_peak_v = $&vsd_mpz_peak_v"
echo "vsg_mpzc_peak_v = $&vsg_mpzc_peak_v"
let pmos_peak_margin = min(margin_mpz_peak_v, margin_mpzc_peak_v)
set pmos_peak_margin = "$&pmos_peak_margin"

* Check the NMOS copy at -120 uA with z at 0.5 V, the rest of D less its hot swing
let vin_peak = $vcm_value + 1.2 * ($vin_full_negative - $vcm_value)
alter vin dc = $&vin_peak
alter vz dc = 0.5
op
let z_peak_current_ua = 1e6 * i(vz)
echo "z_peak_negative_ua = $&z_peak_current_ua"
let margin_mnz_peak_v = abs(@m.xdut.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mnzc_peak_v = abs(@m.xdut.xmnzc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnzc.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mnz_peak_v = $&margin_mnz_peak_v"
echo "margin_mnzc_peak_v = $&margin_mnzc_peak_v"
let z_peak_margin_v = min(margin_mnz_peak_v, margin_mnzc_peak_v)
let z_peak_margin_v = min(z_peak_margin_v, $pmos_peak_margin)
echo "z_peak_margin_v = $&z_peak_margin_v"
alter vz dc = $vcm_value

* Find Rx at zero input from a current injected into x
alter vin dc = $vcm_value
alter iinject acmag = 1
ac dec 20 10 100meg
let rx = -v(x) / i(vprobe)
let rx_magnitude = mag(rx)
meas ac rx_dc_ohm find rx_magnitude at=10
meas ac rx_1mhz_ohm find rx_magnitude at=1meg
let rx_low_real = real(rx[0])
let rx_low_imag = imag(rx[0])
set rx_low_real = "$&rx_low_real"
set rx_low_imag = "$&rx_low_imag"
alter iinject acmag = 0

* Find beta with the Rx drop added back
alter vin acmag = 1
ac dec 20 10 100meg
let beta_vector = (v(x) + ($rx_low_real + j($rx_low_imag)) * i(vprobe)) / v(y)
let beta_magnitude = mag(beta_vector)
meas ac beta find beta_magnitude at=10
alter vin acmag = 0

* Break the loop at xs, zero input
alter vloop acmag = 1
ac dec 40 1k 1g
let loop_magnitude = mag(-v(x) / v(xs))
let loop_phase = 180 + 180 / pi * cph(-v(x) / v(xs))
meas ac loop_gain_1mhz_zero find loop_magnitude at=1meg
meas ac unity_zero_hz when loop_magnitude=1 fall=1
meas ac phase_margin_deg_zero find loop_phase when loop_magnitude=1 fall=1
set margin_zero = "$&phase_margin_deg_zero"

* Repeat at the positive peak
alter vin dc = $vcm_value + 0.1
ac dec 40 1k 1g
let loop_magnitude = mag(-v(x) / v(xs))
let loop_phase = 180 + 180 / pi * cph(-v(x) / v(xs))
meas ac loop_gain_1mhz_positive find loop_magnitude at=1meg
meas ac unity_positive_hz when loop_magnitude=1 fall=1
meas ac phase_margin_deg_positive find loop_phase when loop_magnitude=1 fall=1
set margin_positive = "$&phase_margin_deg_positive"

* Repeat at the negative peak
alter vin dc = $vcm_value - 0.1
ac dec 40 1k 1g
let loop_magnitude = mag(-v(x) / v(xs))
let loop_phase = 180 + 180 / pi * cph(-v(x) / v(xs))
meas ac loop_gain_1mhz_negative find loop_magnitude at=1meg
meas ac unity_negative_hz when loop_magnitude=1 fall=1
meas ac phase_margin_deg_negative find loop_phase when loop_magnitude=1 fall=1
set margin_negative = "$&phase_margin_deg_negative"
alter vloop acmag = 0
alter vin dc = $vcm_value

* Run idle, power-down and wake-up in one transient
tran 2n 20u
let idd = -i(vdd)
let z_current = i(vz)
meas tran idd_idle avg idd from=2u to=3u
meas tran z_idle avg z_current from=2u to=3u
meas tran idd_active_positive avg idd from=5u to=6u
meas tran idd_down avg idd from=11u to=12u
meas tran x_down find i(vprobe) at=12u
meas tran z_down find z_current at=12u
meas tran z_final avg z_current from=19u to=20u
let band = abs(z_current - z_final) - 0.01 * abs(z_final)
meas tran settled when band=0 cross=last
let idd_ua = 1e6 * idd_idle
let offset_transient_ua = 1e6 * z_idle
let idd_positive_ua = 1e6 * idd_active_positive
let idd_pd_ua = 1e6 * idd_down
let x_pd_ua = 1e6 * x_down
let z_pd_ua = 1e6 * z_down
let wakeup_us = 1e6 * (settled - 13.005u)
echo "idd_ua = $&idd_ua"
echo "offset_transient_ua = $&offset_transient_ua"
echo "idd_positive_ua = $&idd_positive_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "x_pd_ua = $&x_pd_ua"
echo "z_pd_ua = $&z_pd_ua"
echo "wakeup_us = $&wakeup_us"

* Report the worst phase margin of the three
let phase_margin_deg = $margin_zero
if $margin_positive < phase_margin_deg
  let phase_margin_deg = $margin_positive
end
if $margin_negative < phase_margin_deg
  let phase_margin_deg = $margin_negative
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
