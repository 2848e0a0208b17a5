# mirror_bank: CM1 saturation when hot, attempt with input cascode removed

The input cascode M1INC removed, with M1IN a plain diode on s and vcp1 lowered (RCP 22 um). Every CM1 device then kept 70 mV or more at every corner, but the output mains no longer saw the Vsd of the input diode, and channel-length modulation cut CM1's gain by 5 %: fw_dc_error at tt fell to -5.3 % against +/-4 %. The cascode was put back.

The figures are from the headroom bench at ss_hot and ff_hot, and fw_dc at tt. The cause and the other attempts are in mirror_bank-cascode-bias-hot.md.
