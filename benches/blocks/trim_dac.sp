* trim DAC step and range
Xdut vdd 0 out t0 t1 t2 t3 t4 ib_dac trim_dac
Vdd vdd 0 {vdd}
Iref ib_dac 0 1u
Vout out 0 {vcm}
.param c0=0 c1=0 c2=0 c3=0 c4=0
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
Vt3 t3 0 {c3*vdd}
Vt4 t4 0 {c4*vdd}

.control
* zero code, one LSB, full scale of each sign
op
let zero = i(vout)
set zero_a = "$&zero"
let zero_na = zero * 1e9
print zero_na
alterparam c0=1
reset
op
let lsb_ua = (i(vout) - $zero_a) * 1e6
print lsb_ua
alterparam c1=1
alterparam c2=1
alterparam c3=1
reset
op
let full_positive_ua = (i(vout) - $zero_a) * 1e6
print full_positive_ua
alterparam c4=1
reset
op
let full_negative_ua = (i(vout) - $zero_a) * 1e6
print full_negative_ua
.endc
.end
