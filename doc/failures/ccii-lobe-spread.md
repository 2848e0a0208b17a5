# ccii: lobe asymmetry spread after the class-AB rework

With the PMOS half of the class-AB loop working again (ccii-ab-replica-cold.md), the lobes bench at tt over its 30 samples gives a lobe asymmetry of 1.88 % (mean plus 3 sigma, sigma 0.59 %), against 1.70 % (sigma 0.52 %) for the first cut on the same seeds. The row still holds its 2 % limit, but with less room.

The off side of the output stage now carries more current at the negative peak. At tt the PMOS output keeps 24 uA at -100 mV instead of 7.7 uA, while the NMOS output keeps 18 uA at +100 mV instead of 34 uA, so the less well matched PMOS Z copy (225 um2) now adds its error to the negative lobe. Lowering Iq by a quarter (MPR and MNR 33 % wider) brought these currents to 17 and 13 uA, but the spread grew to 2.17 %, so the off-side current is not the whole cause. A narrower MAP pair lowers the PMOS current at the peak but takes back the room that MB5 needs at ss_cold.

MPX and MPZ now have the budgeted 550 um2 (see "ccii: PMOS Z copy out of room at the 120 uA peak"), but the lobes testbench at tt on the same 30 seeds still gives 1.90 % (sigma 0.58 %), so the larger copy is not the cure. The area was added as width at the same 1.25 um length. That lowers the overdrive at the peak about as much as it lowers the threshold spread, so the lobe error of the pair, which goes as sigma(Vt)/Vov, barely moves. A longer MPZ would lower it, at the cost of either Vdsat at 125 C and 1.71 V or gate capacitance in the ccii loop. The cause of the wider spread is still open.

## The Z copies at the peak

The lobe figure reads each lobe against the zero-input output, so a Z copy's threshold mismatch enters as its gm at the peak less twice its gm at zero input, and the zero-input part of the other copy lands in the opposite lobe. The architecture's budget takes the pairs in strong inversion at the peak (about 1.4/Vov), but MNX and MNZ (200/1, lvt) and MPX and MPZ (440/1.25, lvt) carry 100 uA near an inversion coefficient of one, where gm follows the current. The sensitivity of the ccii's own lobe asymmetry to each device's threshold, times the pair constants of the architecture's headroom table, gives at commit 06c8746 (schematic, z held at 0.9 V):

| Corner | MNX, MNZ (% sigma) | MPX, MPZ (% sigma) | Root sum of the ccii (% sigma) |
|---|---|---|---|
| tt | 0.42 | 0.32 | 0.53 |
| ss_cold | 0.70 | 0.54 | 0.88 |
| ff_hot | 0.22 | 0.17 | 0.28 |

Over 30 fixed seeds of the kit's mismatch on the ccii alone, the same figure is 0.47 % sigma at tt and 0.79 % sigma at ss_cold (0.92 % at commit 38c41ae on the same draws), so the cold corner is set by the Z copies' weak inversion. A longer NMOS copy at the same area lowers its gm at the peak:

| MNX, MNZ (MNR) | ccii lobe spread at ss_cold (% sigma) | Phase margin tt, ss_cold (deg) | Loop gain at 1 MHz, ff_hot, +100 mV |
|---|---|---|---|
| 200/1 (34/1), kept | 0.88 | 53.5, 47.3 | 20.3 |
| 100/2 (17/2) | 0.70 | 61.3, 49.3 | 19.0 |
| 120/1.67 (20.4/1.67) | 0.75 | 59.3, 48.8 | 19.5 |
| 100/2 (15/2), tail 21.5 um, fold sources 101.8 um | | 59.0, 44.1 | 21.3 |

The longer copy also frees phase margin, because its gate charge no longer lands on the negative-peak crossover, but it lowers the loop gain at 1 MHz at the positive peak at ff_hot under the 20 that the architecture asks. A larger tail current restores that gain and takes the margin at ss_cold under 45 deg, which is the gain spread between the corners again (ccii-gain-spread.md). The longer copy needs a tail current that rises with temperature, so that the input pair's gm stays flat, before it can be taken.
