* res_array model parameters

* Force 50 uA through R_in and each R_o
xdut r_in_a r_in_b fw hwp hwn vcmo 0 res_array
vcmo vcmo 0 {vcm}
vr_in_b r_in_b 0 {vcm}
i_in 0 r_in_a 50u
i_fw 0 fw 50u
i_hwp 0 hwp 50u
i_hwn 0 hwn 50u

.control
echo "running the operating point"
op

* Report each resistance at 50 uA
let r_in = (v(r_in_a) - v(r_in_b)) / 50u
let r_o_fw = (v(fw) - v(vcmo)) / 50u
let r_o_hwp = (v(hwp) - v(vcmo)) / 50u
let r_o_hwn = (v(hwn) - v(vcmo)) / 50u
echo "param r_in $&r_in"
echo "param r_o_fw $&r_o_fw"
echo "param r_o_hwp $&r_o_hwp"
echo "param r_o_hwn $&r_o_hwn"
.endc

.end
