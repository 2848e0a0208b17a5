* mirror_bank model parameters

* Power and bias the bank
vdd vdd 0 {vdd}
vcmo vcmo 0 {vcm}
iib ib_bank 0 10u

* Stand in for MD1 out of s and MD3 into n3
i_s s 0 dc 0 ac 0
i_n3 0 n3 dc 0 ac 0

* Load each output with its R_o of the resistor array and 2 pF, sensed at the pin
vsense_fw fw fw_load 0
vsense_hwp hwp hwp_load 0
vsense_hwn hwn hwn_load 0
xres vcmo vcmo fw_load hwp_load hwn_load vcmo 0 res_array
cfw fw_load 0 2p
chwp hwp_load 0 2p
chwn hwn_load 0 2p

xdut vdd 0 s n3 fw hwp hwn ib_bank mirror_bank

.control
* Step each input with DC sweeps, because the bank holds no state
echo "sweeping the current into n3"
dc i_n3 0 100u 50u
let i_fw = i(vsense_fw)
let i_hwp = i(vsense_hwp)
let i_hwn = i(vsense_hwn)
let ped_fw = i_fw[0]
let ped_hwp = i_hwp[0]
let ped_hwn = i_hwn[0]
let v_s_rest = v(s)[0]
let v_n3_rest = v(n3)[0]
let gain_fw_p_50 = (i_fw[1] - ped_fw) / 50u
let gain_fw_p_100 = (i_fw[2] - ped_fw) / 100u
let gain_hwp_p_50 = (i_hwp[1] - ped_hwp) / 50u
let gain_hwp_p_100 = (i_hwp[2] - ped_hwp) / 100u
let leak_hwn_p_100 = (i_hwn[2] - ped_hwn) / 100u
echo "param ped_fw $&ped_fw"
echo "param ped_hwp $&ped_hwp"
echo "param ped_hwn $&ped_hwn"
echo "param v_s_rest $&v_s_rest"
echo "param v_n3_rest $&v_n3_rest"
echo "param gain_fw_p_50 $&gain_fw_p_50"
echo "param gain_fw_p_100 $&gain_fw_p_100"
echo "param gain_hwp_p_50 $&gain_hwp_p_50"
echo "param gain_hwp_p_100 $&gain_hwp_p_100"
echo "param leak_hwn_p_100 $&leak_hwn_p_100"

echo "sweeping the current out of s"
dc i_s 0 100u 50u
let i_fw = i(vsense_fw)
let i_hwp = i(vsense_hwp)
let i_hwn = i(vsense_hwn)
let gain_fw_n_50 = (i_fw[1] - i_fw[0]) / 50u
let gain_fw_n_100 = (i_fw[2] - i_fw[0]) / 100u
let gain_hwn_n_50 = (i_hwn[0] - i_hwn[1]) / 50u
let gain_hwn_n_100 = (i_hwn[0] - i_hwn[2]) / 100u
let leak_hwp_n_100 = (i_hwp[2] - i_hwp[0]) / 100u
echo "param gain_fw_n_50 $&gain_fw_n_50"
echo "param gain_fw_n_100 $&gain_fw_n_100"
echo "param gain_hwn_n_50 $&gain_hwn_n_50"
echo "param gain_hwn_n_100 $&gain_hwn_n_100"
echo "param leak_hwp_n_100 $&leak_hwp_n_100"

* Read each path's phase at 1 MHz, at rest
echo "running ac from s"
alter i_s acmag = 1
ac dec 40 100k 100meg
let phase_s_fw = ph(i(vsense_fw))
let phase_s_hwn = ph(-i(vsense_hwn))
meas ac phase_s_fw_1m find phase_s_fw at=1meg
meas ac phase_s_hwn_1m find phase_s_hwn at=1meg
let delay_s_fw = -phase_s_fw_1m / (2 * pi * 1meg)
let delay_s_hwn = -phase_s_hwn_1m / (2 * pi * 1meg)
set delay_s_fw = "$&delay_s_fw"
set delay_s_hwn = "$&delay_s_hwn"
echo "delay s to fw $&delay_s_fw s, s to hwn $&delay_s_hwn s"

echo "running ac from n3"
alter i_s acmag = 0
alter i_n3 acmag = 1
ac dec 40 100k 100meg
let phase_n3_fw = ph(i(vsense_fw))
let phase_n3_hwp = ph(i(vsense_hwp))
meas ac phase_n3_fw_1m find phase_n3_fw at=1meg
meas ac phase_n3_hwp_1m find phase_n3_hwp at=1meg
let delay_n3_fw = -phase_n3_fw_1m / (2 * pi * 1meg)
let delay_n3_hwp = -phase_n3_hwp_1m / (2 * pi * 1meg)
echo "delay n3 to fw $&delay_n3_fw s, n3 to hwp $&delay_n3_hwp s"
alter i_n3 acmag = 0

* Split the path delays into one pole a mirror
* The n3 paths cross CM2 and then CM1 or CM4, and the s paths cross CM1 and
* then CM3 at hwn, so each mirror's delay is a difference of two paths.
let delay_cm1 = $delay_s_fw
let delay_cm2 = delay_n3_fw - delay_cm1
let delay_cm3 = $delay_s_hwn - delay_cm1
let delay_cm4 = delay_n3_hwp - delay_cm2
let pole_cm1_hz = 1 / (2 * pi * delay_cm1)
let pole_cm2_hz = 1 / (2 * pi * delay_cm2)
let pole_cm3_hz = 1 / (2 * pi * delay_cm3)
let pole_cm4_hz = 1 / (2 * pi * delay_cm4)
echo "param pole_cm1_hz $&pole_cm1_hz"
echo "param pole_cm2_hz $&pole_cm2_hz"
echo "param pole_cm3_hz $&pole_cm3_hz"
echo "param pole_cm4_hz $&pole_cm4_hz"

* Read the noise voltage of fw against vcmo, with the bank's current into its own R_o
* onoise_total is the rms noise over the band, so it is squared here. The
* integrated squared spectrum is printed beside it as a check.
echo "running noise with 50 uA into n3"
alter i_n3 dc = 50u
noise v(fw_load, vcmo) i_n3 dec 20 10 1k
let noise_fw_pos_v2 = onoise_total^2
setplot previous
let points = length(frequency)
let noise_fw_pos_1k = onoise_spectrum[points - 1]
let power_check = 0
let k = 1
while k < points
  let power_check = power_check + (onoise_spectrum[k]^2 + onoise_spectrum[k - 1]^2) / 2 * (frequency[k] - frequency[k - 1])
  let k = k + 1
end
let last_frequency = frequency[points - 1]
echo "spot noise read at $&last_frequency Hz"
echo "integrated spectrum $&power_check V^2"
echo "param noise_fw_pos_1k $&noise_fw_pos_1k"
setplot next
echo "param noise_fw_pos_v2 $&noise_fw_pos_v2"

echo "running noise with 50 uA out of s"
alter i_n3 dc = 0
alter i_s dc = 50u
noise v(fw_load, vcmo) i_s dec 20 10 1k
let noise_fw_neg_v2 = onoise_total^2
echo "param noise_fw_neg_v2 $&noise_fw_neg_v2"
setplot previous
let points = length(frequency)
let noise_fw_neg_1k = onoise_spectrum[points - 1]
echo "param noise_fw_neg_1k $&noise_fw_neg_1k"
.endc

.end
