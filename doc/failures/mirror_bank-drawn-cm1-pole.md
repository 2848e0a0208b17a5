# mirror_bank: CM1 pole under 10 MHz once drawn

The redrawn bank (120/1.2 um lvt CM1 mains, 390/0.65 um cascodes, 300/0.5 um CM2 cascodes) passes DRC, LVS and its lobe balance row. On the extracted netlist, however, the CM1 pole that the block testbench prints (`pole_cm1_mhz`) fell to 9.80 MHz at ff_hot, against 11.06 MHz on the schematic. Every other corner keeps it above 12 MHz.

## Cause

The schematic leaves CM1 about 10 % above the limit at ff_hot, and the drawn cell adds capacitance on the nodes inside the CM1 loop. Removing the extracted wiring capacitance of one net at a time from the netlist, with ff_hot unchanged, raised the pole as follows.

| Net removed | Wiring (fF) | pole_cm1_mhz |
|---|---|---|
| none | | 9.80 |
| s | 257 | 10.36 |
| x1 | 122 | 10.03 |
| x1f | 125 | 10.05 |
| fw | 160 | 9.89 |
| s, x1, x1f and fw | | 10.70 |

Most of the wiring on these nets is in the contact columns and straps of the 390 um cascodes and of the 300 um CM2 cascode on s, and that scales with the device widths. The drawn junctions explain the remaining 0.36 MHz between 10.70 and 11.06 MHz.

## Fix so far

The CM2 cascode rows are placed under the CM2 mains so that the s column is about half as long, and the metal 2 tracks (1.0 um pitch) and metal 3 columns (1.2 um pitch) are spread further apart. The s wiring is now 241 fF and the pole is 9.89 MHz at ff_hot. Bringing s back to the 196 fF of the first drawing would gain only about 0.1 MHz, so the remaining 0.11 MHz needs a schematic change, for example more standing current in CM1 or narrower CM1 cascodes. Note that the cascode length is held by barrier lowering when hot (see the note on the CM1 input cascode).

## Fix

The schematic change of mirror_bank-cascode-bias-hot.md closes the pole. The CM1 gate line is now driven by a follower, so the mains' gate capacitance and its wiring no longer load s, and the loop's bandwidth is set by the capacitor MCS on s instead. On the extracted cell the CM1 pole is 13.1 MHz at ff_hot, 12.6 MHz at ss_hot, 15.5 MHz at tt and 17.9 MHz at ss_cold (`signoff sim signoff/mirror_bank.toml mirror_bank`, commit 35dbeca), against 14.4, 13.8, 17.0 and 19.8 MHz on the schematic.
