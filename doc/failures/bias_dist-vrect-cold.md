# bias_dist: vrect does not reach 0.80 V at ss_cold

vrect was to rest near 0.80 V at ss_cold, because S was expected at about 0.92 V there. In the kit models the replica of S (pfet_01v8_lvt, W = 20 um, L = 0.5 um, 2 uA) sits at 1.11 V at ss_cold and 1.43 V at tt, so the replica less 0.1 V stays above the 0.9 V limit at every corner and the limit sets vrect, at 0.92 V at ss_cold. That is still 80 mV under S less Vdsat. If the mirror bank draws S below its diode, for example through an input cascode on CM1, the replica must include that drop; otherwise the 0.80 V figure cannot be met with this topology and the target should be revised.

The replica now copies the reworked CM1 input (pfet_01v8_lvt, L 1 um, 0.2 uA per um). At ss_hot the PMOS cascode of the ccii's Z copy was then left with 0.09 V at the positive peak while the NMOS copy had 0.5 V at the negative one, because D rested near 0.87 V. The limit diode was widened from 1 um to 1.2 um, which lowers vrect to 0.86 V at tt and 0.88 V at ss_hot (bias_dist block testbench), and the least Z copy margin over the four corners is now 0.104 V (headroom bench, schematic).
