# Slow wake-up of the cascode bias lines

After power-down the bank took 2.3 to 2.5 us to settle at every corner, measured from the release of ib_bank with a 100 uA lobe applied. The vcn line is clamped to vss in power-down and was recharged by 2.5 uA into about 2250 um2 of NMOS cascode gates (seven 300/1 um devices and one 150/1 um). Until vcn rises, n3 and s sit near vdd and no mirror conducts. The vcp line recovers quickly, because n6 overshoots while vcn is low and MBP pulls vcp down hard.

The vcn feed is now one full 10 uA unit, with MCN widened to 8/12 um for the same density. The CM3 and CM6 cascodes are 150/0.5 um, which keeps their aspect ratio and cuts their gate area by four. The CM2 cascodes are 150/1 um, because at L = 0.5 um their barrier lowering raised the fw_p gain error to 0.5 % at tt. The vcp1 line of CM1 settles last, through its weak-inversion diodes, so its branch carries 20 uA. The bank now settles within 1 uA in 0.44 us at tt and 0.46 us at ff_hot, and its supply current at rest is 197 uA at tt and 199 uA at ff_hot.
