* resistor array values
Xdut a b fw hwp hwn vcmo 0 res_array
Va a 0 1
Vb b 0 0
Vfw fw 0 1
Vhp hwp 0 1
Vhn hwn 0 1
Vcmo vcmo 0 0

.control
op
let r_in_ohm = -1 / i(va)
let r_fw_ohm = -1 / i(vfw)
let ratio_fw = r_fw_ohm / r_in_ohm
print r_in_ohm r_fw_ohm ratio_fw
.endc
.end
