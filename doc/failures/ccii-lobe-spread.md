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

## Tail and fold shares that rise with temperature

The longer NMOS copy cost loop gain at 1 MHz at the positive peak at ff_hot, because the tail current of the input pair was flat while the pair's gm falls with temperature. At commit b85f168 the tail and the fold sources were split into a fixed share from ib_ccii and a Widlar share from the wp line:
- MT was cut from 19.5 to 8 um (22 uA at tt). MT2 (12/1) adds 31 uA at tt from a Widlar copy, MB15 (12/1) into the diode MB16 (2/1). MS16 clamps tail_ref in power-down.
- MP3 and MP4 were cut from 95.5 to 59.5 um, and MP3W and MP4W (36/1) take their Widlar share from wp, half of MT2's, so the branch current stays flat.
- MNX and MNZ went from 200/1 to 100/2, and MNR from 34/1 to 14/2 to keep Iq.

The block testbench then met every target at tt, ss_cold, ss_hot and ff_hot, with 51.4 deg at ss_cold and a least loop gain at 1 MHz of 21.7 at ff_hot. The held-code lobe asymmetry at ss_cold came to -2.52 %, against -3.01 % at commit 06c8746 on other mismatch draws, and still misses.

The lobe error of a Z copy is its gm at the peak less twice its gm at zero input, so it falls as the quiescent current rises. At commit a6a010c the fold's Widlar share was raised above half of MT2's (MP3W and MP4W 54 um, MP3 and MP4 41.5 um). The branch current now rises with temperature (8.2, 10.6 and 12.3 uA at ss_cold, tt and ff_hot), and the class-AB loop, whose Iq goes as the inverse square of the branch current, holds more Iq when cold. MB13 and MB14 went from 4 to 5 um.

The sensitivity of the ccii's own lobe asymmetry to a 1 mV gate offset on MNZ or MPZ was taken at ss_cold on the ccii alone (z held at 0.9 V, +/-100 mV in). The Iq is the block testbench's.

| Design | Iq at ss_cold (uA) | NMOS copy (%/mV) | PMOS copy (%/mV) |
|---|---|---|---|
| 0493ab8, MNX 200/1 | 31.6 | -1.28 | 0.81 |
| b85f168 | 33.4 | -0.78 | 0.76 |
| a6a010c | 47.0 | -0.59 | 0.55 |
| b85f168, MPX and MPZ 293/1.875, MPR 48/1.875 | 30.8 | -0.82 | 0.50 |
| b85f168, MB13 and MB14 8 um | 65.9 | -0.38 | 0.35 |

A longer PMOS copy at the same area was rejected. MPZ kept only 22 mV at +120 uA with z at 1.3 V at ss_hot (26 mV at ff_hot), and the loop gain at 1 MHz at ff_hot fell to 14.5. A higher Iq is bounded at both ends of temperature. MP5B loses room at ss_cold, because vbp_ab falls as the replica current rises (11 mV with MB13 and MB14 at 8 um). The NMOS Z copy at -120 uA with z at 0.5 V loses room at ff_hot (-17 mV with 8 um). MP6 at ff_hot needs the hot Iq kept up (44 mV on a6a010c with MB10 and MB4 at 4 um and MB13 and MB14 at 6 um). On a6a010c, a fixed tail share cut to 5 um with MT2 at 14 um frees phase margin at ss_cold but lowers the cold Iq again, since the branch current grows when the tail shrinks.

The block testbench (benches/blocks/ccii.sp) gives the following on the schematic. The loop gain is the least of zero input and both peaks.

| Commit | Corner | Loop gain at 1 MHz | Phase margin (deg) | Least device margin | Zero-input Z current (uA) | X quiescent current (uA) |
|---|---|---|---|---|---|---|
| b85f168 | tt | 26.3 | 61.2 | 119 mV, MNX | -0.018 | 51.0 |
| b85f168 | ss_cold | 29.1 | 51.4 | 66 mV, MP5B | -0.036 | 33.4 |
| b85f168 | ss_hot | 21.3 | 61.7 | 108 mV, MT | -0.024 | 47.8 |
| b85f168 | ff_hot | 21.7 | 64.9 | 57 mV, MP6 | -0.004 | 79.1 |
| a6a010c | tt | 31.6 | 58.9 | 108 mV, MNX | -0.009 | 67.5 |
| a6a010c | ss_cold | 37.4 | 47.7 | 51 mV, MP5B | -0.028 | 47.0 |
| a6a010c | ss_hot | 25.6 | 60.2 | 108 mV, MT | -0.013 | 62.6 |
| a6a010c | ff_hot | 23.0 | 64.6 | 56 mV, MNX | 0.003 | 93.1 |

At a6a010c the NMOS Z copy keeps 42 mV at -120 uA with z at 0.5 V at ff_hot (53 mV at b85f168) and 57 mV at ss_hot.

The macro testbenches ran with the ccii as a schematic and rect_cell and mirror_bank drawn. No device was added between b85f168 and a6a010c, so their lobes runs share the same 30 mismatch draws. The lobes rows are over 30 samples (`make lobes-long SAMPLES=30 JOBS=2`), with the lobe asymmetry as mean +/- 3 sigma and the trimmed full-wave offset as mean + 3 sigma.

| Commit | Bench | Corner | Figures |
|---|---|---|---|
| b85f168 | stability | ss_cold | 50.4 deg, loop gain at 1 MHz 27.6 |
| b85f168 | stability | ff_hot | 64.5 deg, loop gain at 1 MHz 20.9 |
| b85f168 | lobes | ss_cold | asymmetry -2.52 to 2.00 % (sigma 0.75 %), offset 1.27 mV, residual current 0.107 uA sigma |
| b85f168 | lobes | tt | asymmetry -1.92 to 1.56 % (sigma 0.58 %), offset 1.06 mV |
| a6a010c | stability | ss_cold | 46.7 deg, loop gain at 1 MHz 34.8 |
| a6a010c | stability | ff_hot | 64.1 deg, loop gain at 1 MHz 22.7 |
| a6a010c | supply | tt | 0.554 mA, X quiescent current 67.5 uA |
| a6a010c | lobes | ss_cold | asymmetry -2.21 to 1.81 % (sigma 0.67 %), offset 1.26 mV, residual current 0.108 uA sigma |
| a6a010c | lobes | tt | asymmetry -1.60 to 1.25 % (sigma 0.47 %), offset 1.05 mV |
| a6a010c | lobes | ss_hot | asymmetry -1.42 to 0.91 % (sigma 0.39 %), offset 1.11 mV, residual current 0.114 uA sigma |
| a6a010c | lobes | ff_hot | asymmetry -1.20 to 1.58 % (sigma 0.46 %), offset 0.97 mV, residual current 0.104 uA sigma |

At a6a010c the held-code rows are met at tt, ss_hot and ff_hot, and the trimmed full-wave offset at ss_cold, but the lobe asymmetry at ss_cold still misses at -2.21 %. A sigma near 0.6 % would meet it. The cold Iq can rise further only once MP5B at ss_cold and the NMOS Z copy at -120 uA at ff_hot get more room. The untrimmed input current at D stays at 1.8 uA sigma at tt.
