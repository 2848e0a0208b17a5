* ccii model parameters

* Supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* Drive y through the source resistor of the vin pin
* The 1 kohm is a bench part, so it is made noiseless to keep it out of the Z noise.
Vin vin 0 {vcm} AC 0
Rsource vin y 1k noisy=0

* Sink the 10 uA that bias_dist draws from ib_ccii and hold pd low
Ibias ib 0 10u
Vpd pd_source 0 0
Rpd pd_source pd 1k

* Place the cell with xs tied to x and the X current sensed at the pin
Xdut vdd 0 y xs x_pin z ib pd ccii
Vx x_pin x 0
Vxs xs x 0
Iinject 0 x 0 AC 0

* Load x with R_in of the resistor array, its idle outputs at vcm
Xres x vcm vcm vcm vcm vcm 0 res_array

* Hold z at the rest level of D and sense its current
Vz z z_rest 0
Vrest z_rest 0 {vcm - 0.04} AC 0

* Copy the Z current to a voltage for the noise analysis
Hnoise z_noise 0 Vz 1

* Keep the Sparse solver, because the noise analysis stops under KLU.
.options sparse

.save i(vx) i(vz) v(x) v(y) v(z) v(z_noise) v(vcm)
.save onoise_spectrum onoise_total inoise_spectrum inoise_total

.control
* Set the input offsets of the copy ratio points
* These vectors are made before any analysis, so they stay in the const plot and can be
* read after every later run.
let offset_p_50 = 0.05
let offset_p_100 = 0.1
let offset_n_50 = -0.05
let offset_n_100 = -0.1

* Read the idle currents from a transient at zero input
tran 10n 10u
meas tran x_idle avg i(vx) from=8u to=10u
meas tran z_idle avg i(vz) from=8u to=10u
let ix_zero = x_idle
let iz_zero = z_idle
set ix_zero = "$&ix_zero"
set iz_zero = "$&iz_zero"
echo "param ix_zero $&ix_zero"
echo "param iz_zero $&iz_zero"

* Compare with the operating point at zero input
op
let vcm_value = v(vcm)
set vcm_value = "$&vcm_value"
let x_op_minus_tran = i(vx) - $ix_zero
let z_op_minus_tran = i(vz) - $iz_zero
echo "check x_op_minus_tran_a $&x_op_minus_tran"
echo "check z_op_minus_tran_a $&z_op_minus_tran"

* Measure the large-signal copy ratio at four inputs
foreach point p_50 p_100 n_50 n_100
  unlet ix_point
  unlet alpha_point
  let offset = const.offset_{$point}
  alter vin dc = $vcm_value + $&offset
  op
  let ix_point = i(vx)
  let alpha_point = (i(vz) - $iz_zero) / (i(vx) - $ix_zero)
  echo "param alpha_$point $&alpha_point"
  echo "param ix_$point $&ix_point"
  set ix_$point = "$&ix_point"
  let r_in_point = (v(x) - v(vcm)) / i(vx)
  echo "check r_in_{$point}_ohm $&r_in_point"
end

* Find the inputs that give 50 uA each way, with one secant correction
let slope_p = ($ix_p_50 - $ix_zero) / 0.05
let slope_n = ($ix_n_50 - $ix_zero) / -0.05
set slope_p = "$&slope_p"
set slope_n = "$&slope_n"
let offset_p = (50u - $ix_zero) / slope_p
let offset_n = (-50u - $ix_zero) / slope_n
set offset_p = "$&offset_p"
set offset_n = "$&offset_n"
alter vin dc = $vcm_value + $offset_p
op
let offset_p = $offset_p + (50u - i(vx)) / $slope_p
set offset_p = "$&offset_p"
alter vin dc = $vcm_value + $offset_n
op
let offset_n = $offset_n + (-50u - i(vx)) / $slope_n
set offset_n = "$&offset_n"
setplot const
let offset_pos = $offset_p
let offset_neg = $offset_n

* Run the Z noise at each conducting polarity
* onoise_total in the integrated plot is an rms value in V (A here, at 1 V/A), so it is
* squared to give the power.
foreach polarity pos neg
  unlet noise_ix
  unlet noise_power
  unlet noise_spot
  let offset = const.offset_{$polarity}
  alter vin dc = $vcm_value + $&offset
  op
  let noise_ix = i(vx)
  echo "param noise_ix_$polarity $&noise_ix"
  noise v(z_noise) vin dec 20 10 1k
  let noise_power = onoise_total^2
  set total_plot = $curplot
  echo "param noise_z_{$polarity}_a2 $&noise_power"
  setplot previous
  let last = length(frequency) - 1
  let noise_spot = onoise_spectrum[last]
  let spot_frequency = frequency[last]
  echo "param noise_z_{$polarity}_1k $&noise_spot"
  echo "check noise_{$polarity}_spot_frequency_hz $&spot_frequency"

  * Cross-check the total against a trapezoid sum of the spectrum
  let trapezoid = 0
  let k = 1
  while k <= last
    let trapezoid = trapezoid + 0.5 * (onoise_spectrum[k]^2 + onoise_spectrum[k-1]^2) * (frequency[k] - frequency[k-1])
    let k = k + 1
  end
  let ratio = trapezoid / {$total_plot}.onoise_total^2
  echo "check noise_{$polarity}_trapezoid_over_total $&ratio"
end
alter vin dc = $vcm_value

* Find Rx at 10 Hz from a current injected into x
alter iinject acmag = 1
ac dec 10 10 100
let rx_low = -v(x) / i(vx)
let rx_dc = real(rx_low[0])
set rx_low_re = "$&rx_dc"
let rx_low_im = imag(rx_low[0])
set rx_low_im = "$&rx_low_im"
echo "param rx_dc $&rx_dc"
alter iinject acmag = 0

* Find beta at 10 Hz with the Rx drop added back
alter vin acmag = 1
ac dec 10 10 100
let beta_low = (v(x) + ($rx_low_re + j($rx_low_im)) * i(vx)) / v(y)
let beta_dc = real(beta_low[0])
echo "param beta_dc $&beta_dc"
alter vin acmag = 0

* Sweep Rx on a 10 kHz grid that holds every tabulated frequency
alter iinject acmag = 1
ac lin 1000 10k 10meg
let rx_sweep = -v(x) / i(vx)
set injection_plot = $curplot
alter iinject acmag = 0

* Sweep beta and alpha on the same grid
alter vin acmag = 1
ac lin 1000 10k 10meg
let rx_sweep = {$injection_plot}.rx_sweep
let beta_sweep = (v(x) + rx_sweep * i(vx)) / v(y)
let alpha_sweep = i(vz) / i(vx)
alter vin acmag = 0

* Print each tabulated frequency from its own grid point
foreach tag 10k 30k 100k 300k 1meg 2meg 3meg 4meg 5meg 6meg 7meg 8meg 9meg 10meg
  unlet index
  unlet grid_frequency
  let tag_frequency = $tag
  let index = tag_frequency / 10k - 1
  let grid_frequency = real(frequency[index])
  let grid_error = grid_frequency / tag_frequency - 1
  echo "check grid_{$tag}_frequency_error $&grid_error"
  foreach quantity rx beta alpha
    unlet part_re
    unlet part_im
    let part_re = real({$quantity}_sweep[index])
    let part_im = imag({$quantity}_sweep[index])
    echo "param {$quantity}_re_$tag $&part_re"
    echo "param {$quantity}_im_$tag $&part_im"
  end
end

* Drive z at 1 MHz to read its capacitance
alter vrest acmag = 1
ac dec 10 1meg 10meg
let z_admittance = -i(vz) / v(z)
let c_z = imag(z_admittance[0]) / (2 * pi * 1meg)
let z_frequency = real(frequency[0])
echo "check c_z_frequency_hz $&z_frequency"
echo "param c_z $&c_z"
alter vrest acmag = 0
.endc
.end
