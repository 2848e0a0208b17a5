* trim_dac model parameters
.include $ROOT/top/trim_code.sp

* Power the blocks and release power-down
vdd vdd 0 {vdd}
iref 0 ibias 10u
vpd pd 0 0

* The other bias lines go to a rail, because their receivers are not in this testbench.
vhold_ccii ib_ccii 0 {vdd}
vhold_loop_n ib_loop_n 0 {vdd}
vhold_bank ib_bank 0 {vdd}
vhold_loop_p ib_loop_p 0 0

xbias vdd 0 ibias pd ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac vrect bias_dist

* Drive the typical code until altered
vt0 t0 0 {trim_t0*vdd}
vt1 t1 0 {trim_t1*vdd}
vt2 t2 0 {trim_t2*vdd}
vt3 t3 0 {trim_t3*vdd}
vt4 t4 0 {trim_t4*vdd}

* Hold the output at the rest level of D, sensed positive into D
xdac vdd 0 out t0 t1 t2 t3 t4 ib_dac 0 trim_dac
vsense out out_hold 0
vout_hold out_hold 0 dc {vcm-0.04} ac 0

.control
* Read the typical code
echo "solving the typical code"
op
let i_code = i(vsense)
echo "param i_code $&i_code"

* Read the output capacitance at 1 MHz
echo "running ac at the output"
alter vout_hold acmag = 1
ac lin 1 1meg 1meg
let c_out = imag(-i(vsense)) / (2 * pi * 1meg)
echo "param c_out $&c_out"
alter vout_hold acmag = 0

* Read code 00000, then magnitude 15 with the sign sourcing
echo "solving code 00000"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
op
let i_zero = i(vsense)
set i_zero = "$&i_zero"
echo "param i_zero $&i_zero"

echo "solving code 01111"
let logic_high = v(vdd)
alter vt0 dc = $&logic_high
alter vt1 dc = $&logic_high
alter vt2 dc = $&logic_high
alter vt3 dc = $&logic_high
op
let lsb = (i(vsense) - $i_zero) / 15
echo "param lsb $&lsb"
.endc

.end
