# ccii: PMOS Z copy out of room at the 120 uA peak

The ccii block testbench checks each Z copy device and its cascode at zero input and at 120 uA, with z held at 1.3 V for the PMOS copy and at 0.5 V for the NMOS copy (the 0.9 V rest of D and its 0.4 V swing when hot). It also prints the Vdsat of MPZ and MPZC at the peak, so you can see how the stack shares its room. The NMOS copy kept at least 56 mV at every corner. The PMOS copy did not.

## Cause

The drop across MPX and MPZ was set by 5 uA through the 51 kohm RC above the diode MCP. That drop is smallest at ff_hot, where the resistors are low and the Vdsat of MPZ is highest (0.26 V at 120 uA), so MPZ fell to -9 mV there and to -15 mV at ff, 125 C and 1.71 V. At 1.71 V and 125 C only 0.41 V is left below vdd, and MPZ (0.22 to 0.25 V) and MPZC (0.11 V) needed 0.44 to 0.46 V with 50 mV each. No split of the drop could close ss_hot, ff at 125 C and 1.71 V, and ss at 125 C with low resistors together, so MPZC was at -4 mV at ss_hot.

## Fix

The room at 1.71 V and 125 C comes from a lower Vdsat in both devices.

| Device | Before | Now |
|---|---|---|
| MPX, MPZ (lvt) | 180/1.25, 225 um2 | 440/1.25, 550 um2 |
| MPXC, MPZC | 360/0.5 | 520/0.35, two fingers |
| MCP | 15/0.5 | 21.7/0.35, the density of MPZC at 120 uA |
| MPR | 30/1.25 | 72/1.25 |

The two fingers of MPZC keep its drain area on D at that of the old single finger. MPX and MPZ now meet the 550 um2 that the lobe budget asks of the lvt PMOS Z copy.

The drop across MPX and MPZ is now a resistor ratio of the supply. RC (50 um) and the new RCB (280 um) form a divider from vdd, and the new MB12 feeds the 5 uA of MCP into the tap, so the divider carries no bias current. The drop is about 0.14 vdd whatever the resistor corner, and it rises with vdd, where the room rises too. MS15 opens the divider in power-down. The drop does not follow temperature. The cold corners do not need it, because they have 0.1 V more room than the hot ones.

The wider gates load pgate and pa 2.4 times as much, which cut the loop gain at 1 MHz to 17 at sf. The tail (MT, 19.5 um) and the fold sources (MP3 and MP4, 95.5 um) were raised by a quarter, which gives 49 uA in the tail and keeps 15 uA in each branch. MPR is a little narrower than the width ratio alone would give, which raises Iq by about a tenth, because at sf the loop gain at zero input was otherwise 19.8 in the macro. RLS was lengthened to 210 um and RLR to 41 um, so the output gates sit 0.2 V above pa. Without that, MP6 kept only 8 mV at ff_hot with the high resistors.

## Results

Margins are abs(Vds) - abs(Vdsat) from the ccii block testbench. The loop gain at 1 MHz is the least of zero input and the two peaks.

| Corner | MPZ peak (mV) | MPZC peak (mV) | MNZ peak (mV) | MNZC peak (mV) | Z copies at zero input (mV) | Loop gain at 1 MHz | Phase margin (deg) | X quiescent (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 125 | 165 | 149 | 169 | 223 | 31.1 | 52.8 | 51 |
| ss_cold | 133 | 110 | 159 | 203 | 245 | 27.0 | 49.3 | 25 |
| ss_hot | 85 | 71 | 201 | 57 | 194 | 27.0 | 53.1 | 57 |
| ff_hot | 84 | 225 | 108 | 128 | 151 | 24.1 | 56.7 | 107 |
| ss, -40 C, 1.71 V, nominal passives | 131 | 110 | 157 | 204 | 231 | 31.6 | 50.9 | 35 |
| ff, 125 C, 1.71 V | 70 | 72 | 129 | 126 | 170 | 21.7 | 57.2 | 66 |
| ff, -40 C, 1.89 V | 160 | 252 | 114 | 246 | 187 | 32.4 | 52.5 | 38 |
| sf, 27 C | 140 | 165 | 141 | 183 | 232 | 21.2 | 58.2 | 32 |
| fs, 27 C | 100 | 167 | 152 | 155 | 176 | 35.8 | 46.7 | 80 |
| ss_hot, low passives | 58 | 79 | 173 | 61 | 128 | 27.0 | 53.9 | 107 |
| ff_hot, high passives | 112 | 215 | 135 | 124 | 221 | 23.3 | 56.0 | 57 |

In the macro headroom testbench at +100 mV, MPZ has 0.268 V and MPZC 0.297 V at tt, 0.261 V and 0.170 V at ss_hot, and 0.275 V and 0.413 V at ff_hot. The macro stability testbench gives 52.6 deg at tt, 48.3 deg at ss_cold, 52.8 deg at ss_hot and 57.0 deg at ff_hot. Its least loop gain at 1 MHz is 20.4, at sf with zero input. At ff_hot it is 24.4, where it was 19.3 before. Of the crossings run in the macro (sf, fs, and ff at 125 C and 1.71 V), fs has the least phase margin, 46.6 deg against 48.6 deg before.

## Costs

The ccii draws 244 uA at tt instead of 212 uA, and the supply testbench gives 0.46 mA at tt. Iq reaches 107 uA at ff_hot, inside the 12 to 150 uA window of the X quiescent current. The phase margin at the positive peak at ss_cold is now the weakest case of the locked corners (48.3 deg in the macro, where the least was 49.9 deg before). The zero-input Z current at ff_hot rose from 0.07 to 0.22 uA in the block testbench, while the full-wave offset at ff_hot stays at 1.05 mV.
