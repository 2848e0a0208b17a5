* rectifier cell: level of D and the loop's idle current
Xdut vdd 0 d s n3 vrect ib_loop_n ib_loop_p rect_cell
Vdd vdd 0 {vdd}
Vs s 0 {vdd-0.4}
Vn3 n3 0 0.6
Vrect vrect 0 {vcm}
Iloop_n ib_loop_n 0 1u
Iloop_p vdd ib_loop_p 1u
Iz 0 d 0

.control
dc iz -100u 100u 1u
let i_s = -i(vs)
let i_n3 = i(vn3)
meas dc d_negative_v find v(d) at=-99.5u
meas dc d_positive_v find v(d) at=99.5u
meas dc d_rest_v find v(d) at=0
meas dc iq_md1 find i_s at=0
meas dc iq_md3 find i_n3 at=0
let iq_md1_ua = iq_md1 * 1e6
let iq_md3_ua = iq_md3 * 1e6
print iq_md1_ua iq_md3_ua
.endc
.end
