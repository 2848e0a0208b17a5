# ccii: PMOS Z copy out of room at the 120 uA peak

The ccii block testbench checks each Z copy device and its cascode at zero input and at 120 uA, with z held at 1.3 V for the PMOS copy and at 0.5 V for the NMOS copy (the 0.9 V rest of D and its 0.4 V swing when hot). The NMOS copy keeps at least 56 mV at every corner. The PMOS copy does not.

| Corner | MPZ (mV) | MPZC (mV) | MNZ (mV) | MNZC (mV) |
|---|---|---|---|---|
| tt | 72 | 145 | 151 | 168 |
| ss_cold | 117 | 67 | 159 | 203 |
| ss_hot | 76 | -4 | 203 | 56 |
| ff_hot | -9 | 229 | 120 | 126 |
| ss, -40 C, low resistors | 44 | 132 | 154 | 205 |
| ff, 125 C, 1.71 V | -15 | 57 | 124 | 127 |
| fs, 27 C | 47 | 143 | 159 | 154 |

At ss_hot MPZ needs a Vdsat of 0.22 V and MPZC 0.12 V at 120 uA, so with 50 mV each the stack needs 0.44 V, and only 0.41 V is left below vdd. The split between the two is set by the 5 uA through RC, whose drop falls at ff_hot (low resistors) just where the Vdsat of MPZ is highest (0.26 V). A longer RC saves MPZ at ff_hot and pushes MPZC further into triode at ss_hot, and a lvt PMOS in triode in place of RC tracked no better. RC was shortened from 54 to 51 kohm so that the two failures are about equal. In the macro at +100 mV this left MPZC 7 mV over its Vdsat at ss_hot and MPZ 9 mV at ff_hot, where 54 kohm gave -8 and 23 mV, and the least Z copy drain voltage of the headroom testbench at ss_hot went from 0.096 V back to 0.110 V.

Reshaping MPX, MPZ and MPR to W/L 255 at the same area (240/0.94) lowers the Vdsat of MPZ by about 50 mV, but costs 2 deg of phase margin at ss_cold and still leaves only 24 mV of slack at ss_hot to share out. Both failures together call for a cascode bias whose drop follows the Vdsat of MPZ, which is highest at ff_hot, in place of a resistor drop that is smallest there, and for about 50 mV more room at ss_hot. The room can come from D, for example a vrect about 50 mV lower when hot, which the NMOS copy can afford at ss_hot (MNZ has 0.2 V to spare if vcn is lowered with it) but not at ff_hot. Lowering vrect alone cannot close both corners. This is not done yet.

The lvt PMOS Z copy also falls short of its matching budget. MPZ and MPX are 225 um2 each against the 550 um2 that 0.25 % of lobe asymmetry asks for, while MNZ (200 um2) meets its 150 um2. Raising MPX, MPZ and MPR to 555 um2 (300/1.85) put 2.4 times the gate capacitance on pgate and cut the loop gain at 1 MHz to 17 at tt and 12 at ff_hot (positive peak), against 20, so the output stage needs its compensation reworked before it can grow.
