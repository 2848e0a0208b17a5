* rectifier cell: level of D, idle currents and diode drains
Xdut vdd 0 d s_in n3_in vrect ib_loop_n ib_loop_p 0 rect_cell
Vdd vdd 0 {vdd}

* Load s with CM1's input as the mirror bank draws it (standard-Vt main
* and cascode, gate line driven from s by the lvt follower at 50 uA) and n3
* with CM2's input diode, each with the standing current I_S, and hold vrect
* at its rest level in the macro, so that MD2 and MD4 see the same drains as
* in the macro rather than forced nodes
Vmeter_s s s_in 0
Vmeter_n3 n3_in n3 0
XM1IN x1 g1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM1INC s vcp1 x1 vdd sky130_fd_pr__pfet_01v8 L=0.65 W=390 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM1G vdd s g1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XR1G vcp1 g1 0 sky130_fd_pr__res_high_po W=0.35 L=1.7
Ifollower vcp1 0 50u
XM2IN n3 n3 0 0 sky130_fd_pr__nfet_01v8 L=3.75 W=60 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
Istanding_s s 0 20u
Istanding_n3 vdd n3 20u
Vrect vrect 0 {vcm-0.04}
Iloop_n ib_loop_n 0 1u
Iloop_p vdd ib_loop_p 1u
Iz 0 d 0

.control
dc iz -100u 100u 1u

* level of D
meas dc d_negative_v find v(d) at=-99.5u
meas dc d_positive_v find v(d) at=99.5u
meas dc d_rest_v find v(d) at=0

* idle currents of MD1 and MD3
let i_md1 = i(vmeter_s)
let i_md3 = i(vmeter_n3)
meas dc iq_md1 find i_md1 at=0
meas dc iq_md3 find i_md3 at=0
let iq_md1_ua = iq_md1 * 1e6
let iq_md3_ua = iq_md3 * 1e6
print iq_md1_ua iq_md3_ua

* drains of the diodes MD2 and MD4 against their sources
meas dc va_rest_v find v(xdut.va) at=0
meas dc vbd_rest_v find v(xdut.vbd) at=0
let md2_vds_v = va_rest_v - v(vrect)[0]
let md4_vsd_v = v(vrect)[0] - vbd_rest_v
print md2_vds_v md4_vsd_v
.endc
.end
