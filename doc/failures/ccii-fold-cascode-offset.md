# ccii: zero-input Z current at ff_hot

At ff_hot 0.31 uA flowed into D at zero input. The drains of the two fold cascodes sit far apart (MP5 at the mirror diode near 0.6 V, MP6 at pa near 1.1 V), and with L 0.5 um their barrier lowering moved fold_l and fold_r apart. The fold sources MP3 and MP4 run with only about 0.2 V across them, so their output conductance turned that difference into 0.1 uA of branch imbalance, which the loop cancels with an input offset.

MP5, MP6 and their bias replica MCP2 were lengthened to 0.75 um at the same W/L. The zero-input Z current is now 0.069 uA at ff_hot, -0.057 uA at ss_hot, -0.043 uA at ss_cold and -0.001 uA at tt, and the Z copy follows X to within 25 pA at every corner. Putting L back to 0.5 um raised ff_hot to 0.36 uA.

The branch mirror MN7 and MN8 runs at the triode edge (Vds less Vdsat from -44 mV at ff_hot to +19 mV at ss_cold) under its cascodes MN9 and MN10. Raising the cascode bias by 70 mV to saturate it (MCN2 at W 0.6 um) raised the ff_hot Z current to 0.39 uA, and lengthening MN9 and MN10 or widening MN7 and MN8 did the same. In the triode region the mirror's own imbalance happens to oppose that of the fold sources, so it is left there by design. Its output resistance is still set by the cascodes.

Over 10 mismatch seeds at tt the zero-input Z current has a sigma of 1.43 uA and Z less X a sigma of 0.76 uA. The input pair (60 um2), the fold sources and the 2 um2 branch mirror each add about 0.7 to 1 mV at the input. The branch mirror is the cheapest to enlarge, but a larger mirror lowers the mirror pole, and the same 10 seeds already bring the tt phase margin down to 48.6 deg.

The branch mirror is now saturated at every corner, and MP5B holds the drain of MP5 at the level of pa, which removes the fold cascodes' imbalance at its source (ccii-branch-mirror-triode.md).
