* trim DAC step, range and tracking of R_in
Xdut vdd 0 out t0 t1 t2 t3 t4 ib_dac 0 trim_dac
Vdd vdd 0 {vdd}
Iref ib_dac 0 1u
Vout out 0 {vcm}
.param c0=0 c1=0 c2=0 c3=0 c4=0
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
Vt3 t3 0 {c3*vdd}
Vt4 t4 0 {c4*vdd}

* R_in of the same corner, read at 100 mV
Xres rin_a 0 rfw rhp rhn 0 0 res_array
Vrin rin_a 0 0.1
Vrfw rfw 0 0
Vrhp rhp 0 0
Vrhn rhn 0 0

.control
* Read zero code, one LSB and full scale of each sign
op
let zero = i(vout)
set zero_a = "$&zero"
let zero_na = zero * 1e9
let r_in_ohm = -0.1 / i(vrin)
set r_in = "$&r_in_ohm"
print zero_na r_in_ohm
alterparam c0=1
reset
op
let lsb_ua = (i(vout) - $zero_a) * 1e6
set lsb = "$&lsb_ua"
print lsb_ua
alterparam c1=1
alterparam c2=1
alterparam c3=1
reset
op
let full_positive_ua = (i(vout) - $zero_a) * 1e6
set full_positive = "$&full_positive_ua"
print full_positive_ua
alterparam c4=1
reset
op
let full_negative_ua = (i(vout) - $zero_a) * 1e6
set full_negative = "$&full_negative_ua"
print full_negative_ua

* Refer the step and the full scale to the ccii input through R_in
let lsb_times_rin_mv = $lsb * $r_in * 1e-3
let full_positive_times_rin_mv = $full_positive * $r_in * 1e-3
let full_negative_times_rin_mv = $full_negative * $r_in * 1e-3
print lsb_times_rin_mv full_positive_times_rin_mv full_negative_times_rin_mv
.endc
.end
