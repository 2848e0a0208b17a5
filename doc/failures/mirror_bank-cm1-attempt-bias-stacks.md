# mirror_bank: CM1 saturation when hot, attempt with bias stacks swept at each corner

Cascode bias stacks sized from sweeps of ideal bias levels at each corner. No level of vcp1 holds both M1INC at rest and the mains at the peak, because both share the Vsg of the mains (least -81 mV at ff_hot, -29 mV at ss_hot).

The figures are from the headroom bench at ss_hot and ff_hot. The cause and the other attempts are in mirror_bank-cascode-bias-hot.md.
