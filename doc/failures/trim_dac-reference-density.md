# trim_dac: threshold-difference reference followed R_in only in part

The first reference that was meant to follow R_in fed MA from the 1 uA bench copy and ran the low-Vt MF into a narrow res_high_po (W 0.35 um, L 62 um). The trim_dac testbench gave these steps:

| Corner | R_in (ohm) | LSB (uA) | LSB times R_in (mV) |
|---|---|---|---|
| tt | 1030 | 0.495 | 0.511 |
| ss_cold | 1138 | 0.464 | 0.528 |
| ss_hot | 1231 | 0.443 | 0.546 |
| ff_hot | 932 | 0.519 | 0.484 |

The step referred to the input still moved by -5.3 % and +6.9 %. MF's current followed 1/R while MA's stayed at the bench current, so their gate-source voltages differed by n UT ln of the current ratio as well as by the threshold difference, and the current only went as R to the power -0.73. The narrow resistor also drifted against the 2.85 um wide R_in unit by up to 3.4 % at ff_hot. Corrected for the density difference, the threshold difference came out between 93.4 and 93.7 mV at all four corners.

A coarse stage of the same kind (MAC, MFC, RDC) now feeds MA, so MA's current is already close to 1/R, and the fine stage returns through 23 units of R_in's own res_high_po in series. With the mirrors built from single fingers (see the note on multi-finger ratios), LSB times R_in is now:

| Corner | R_in (ohm) | LSB (uA) | LSB times R_in (mV) |
|---|---|---|---|
| tt | 1030 | 0.342 | 0.352 |
| ss_cold | 1138 | 0.315 | 0.358 |
| ss_hot | 1231 | 0.292 | 0.359 |
| ff_hot | 932 | 0.366 | 0.341 |

The rest of the movement follows the fine stage's voltage across RD, which is 99.4 mV in the slow process, 97.6 mV at tt and 95.9 mV at ff_hot.
