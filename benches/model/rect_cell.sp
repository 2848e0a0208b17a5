* rect_cell model parameters
.include $ROOT/top/wire_loads.sp

* Set the Z and DAC capacitance at D
* The model bench rewrites this line with the measured value.
.param c_ext=0.15p

* Power the blocks and release power-down
vdd vdd 0 {vdd}
vcmo vcmo 0 {vcm}
iref 0 ibias 10u
vpd pd 0 0

* The ccii and DAC bias lines go to vdd, because their receivers are not in this
* testbench. The wire load of x sits on vcmo, because x alone would float at DC.
vib_ccii ib_ccii_load ib_ccii 0
vhold_ccii ib_ccii_load 0 {vdd}
vib_dac ib_dac_load ib_dac 0
vhold_dac ib_dac_load 0 {vdd}

xbias vdd 0 ibias pd ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac vrect bias_dist

* Drive D with the Z stand-in
i_d 0 d dc 0 sin(0 0 1meg)
cext d 0 {c_ext}

* Sense MD1 and MD3 at their drains, positive when each conducts
xrect vdd 0 d s_cell n3_cell vrect ib_loop_n ib_loop_p 0 rect_cell
vmd1 s s_cell 0
vmd3 n3_cell n3 0
xbank vdd 0 s n3 fw hwp hwn ib_bank mirror_bank

* Load each output with its R_o of the resistor array and 2 pF
xres vcmo vcmo fw hwp hwn vcmo 0 res_array
cfw fw 0 2p
chwp hwp 0 2p
chwn hwn 0 2p

* Add the estimated wire loads of the macro
xwires 0 vcmo d fw hwp hwn vrect ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac wire_loads

.control
save v(d) v(vrect) i(vmd1) i(vmd3)

* Settle at zero input and average the idle currents
echo "running the idle transient"
tran 10n 6u
meas tran idle_md1 avg i(vmd1) from=5u to=6u
meas tran idle_md3 avg i(vmd3) from=5u to=6u
meas tran idle_d avg v(d) from=5u to=6u
meas tran idle_vrect avg v(vrect) from=5u to=6u
echo "param iq_md1 $&idle_md1"
echo "param iq_md3 $&idle_md3"
echo "D at rest in the transient $&idle_d V, vrect $&idle_vrect V"

* Step the Z current for the level of D
* Each point needs gmin stepping, so the sweeps hold only the points read.
echo "stepping the current into D"
dc i_d -100u 100u 50u
let i_sum = i(vmd1) + i(vmd3)
let vd_n100u = v(d)[0]
let vd_n50u = v(d)[1]
let vd_zero = v(d)[2]
let vd_p50u = v(d)[3]
let vd_p100u = v(d)[4]
let i_sum_n100u = i_sum[0]
let i_sum_p100u = i_sum[4]
echo "param vd_zero $&vd_zero"
echo "param vd_p50u $&vd_p50u"
echo "param vd_p100u $&vd_p100u"
echo "param vd_n50u $&vd_n50u"
echo "param vd_n100u $&vd_n100u"
echo "param i_sum_p100u $&i_sum_p100u"
echo "param i_sum_n100u $&i_sum_n100u"

dc i_d -30u 30u 20u
let vd_n30u = v(d)[0]
let vd_n10u = v(d)[1]
let vd_p10u = v(d)[2]
let vd_p30u = v(d)[3]
echo "param vd_p10u $&vd_p10u"
echo "param vd_p30u $&vd_p30u"
echo "param vd_n10u $&vd_n10u"
echo "param vd_n30u $&vd_n30u"

dc i_d -3u 3u 2u
let vd_n3u = v(d)[0]
let vd_n1u = v(d)[1]
let vd_p1u = v(d)[2]
let vd_p3u = v(d)[3]
echo "param vd_p1u $&vd_p1u"
echo "param vd_p3u $&vd_p3u"
echo "param vd_n1u $&vd_n1u"
echo "param vd_n3u $&vd_n3u"

* Drive 1 MHz sines and average the last two whole cycles
set step = 1n
echo "running the 100 uA sine with a $step step"
alter @i_d[sin] = [ 0 100u 1meg ]
tran $step 4u 0 $step
let abs_d_100 = abs(100u * sin(2 * pi * 1meg * time))
let i_sum_100 = i(vmd1) + i(vmd3)
meas tran input_100 avg abs_d_100 from=2u to=4u
meas tran drains_100 avg i_sum_100 from=2u to=4u
let charge_100u = (input_100 - drains_100) / 2meg
echo "param charge_100u $&charge_100u"

echo "running the 10 uA sine with a $step step"
alter @i_d[sin] = [ 0 10u 1meg ]
tran $step 4u 0 $step
let abs_d_10 = abs(10u * sin(2 * pi * 1meg * time))
let i_sum_10 = i(vmd1) + i(vmd3)
meas tran input_10 avg abs_d_10 from=2u to=4u
meas tran drains_10 avg i_sum_10 from=2u to=4u
let charge_10u = (input_10 - drains_10) / 2meg
echo "param charge_10u $&charge_10u"
.endc

.end
