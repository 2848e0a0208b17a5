# ccii: quiescent current too steep with temperature

A part keeps the code that it was trimmed to at 27 C and 1.8 V, and the DAC's correction follows R_in. The Z copies' share of the offset current at D is their gm times their threshold mismatch, so it follows R_in only if the gm of MPZ and MNZ does. With the class-AB replica currents taken from the Widlar source alone, the X quiescent current moved x0.62 from 27 C to -40 C at ss and x1.56 from 27 C to 125 C at ff, and the gm of the Z copies moved x0.77 and x1.20, where the DAC moved x1.028 and x0.955. The current left at D after the held code then drifted by 0.17 uA sigma at ss_cold and 0.24 uA sigma at ff_hot, and the held-code lobe rows missed.

## Cause

The translinear loops set Iq near I_rep^3 / I_pair^2, where I_rep is the replica current through MPR, MAP3 and MAP4 (or MNR, MAN3 and MAN4) and I_pair is the branch current through the class-AB pair. The branch current comes from ib_ccii and is flat, while the Widlar current rises with temperature, so Iq rose about three times as steeply as the Widlar current. The output devices run in moderate inversion, where gm follows Iq/T only in part, so the gm rose with temperature too.

## Fix

The replica sinks now take part of their current from ib_ccii. MB13 and MB14 (W/L 4/1 from the ib_ccii line) add a fixed share to vsink and vbn_ab, and MB10 and MB4 keep the Widlar share at W/L 6/1. MB5 and its diode MBD were widened from 16/1 to 24/1, because the replica carries more current when cold and MB5 kept only 61 mV at ss_cold at W/L 16. In power-down ib_ccii is pulled to vdd, so MB13 and MB14 are off.

| Mix (Widlar W, fixed W) | gm ratio of MPZ, MNZ, ss -40 C | ff 125 C | Iq tt, ss_cold, ff_hot (uA) | Phase margin tt, ss_cold (deg) | Finding |
|---|---|---|---|---|---|
| 12, 0 (before) | 0.77, 0.75 | 1.21, 1.20 | 51, 25, 106 | 52.8, 49.3 | drift 0.17 and 0.24 uA |
| 6, 6 | 0.89, 0.85 | 1.00, 0.99 | 72 at ss and 27 C | | Iq 70 % high |
| 4, 5 | 1.00, 0.99 | 1.00, 0.95 | 40, 28, 58 | | MP6 30 mV at ff_hot, 1 mV at ff 125 C 1.71 V |
| 4, 6.5 | 0.97, 0.94 | 0.99, 0.96 | 57, 38, 81 | 52.0, 46.0 | MP5B 49 mV at ss_cold, loop gain 20.8 at ff_hot |
| 6, 4 (now) | 0.95, 0.93 | 1.04, 1.00 | 49, 32, 77 | 53.5, 47.3 | all devices saturated at the locked corners |

The gm ratios compare each corner with the same process at 27 C and 1.8 V, the condition of the trim. The phase margins come from the ccii block testbench. A share of the fixed current large enough to hold the gm flat when cold raises Iq at ss_cold and the loop gain with it, and the phase margin at the positive peak at ss_cold falls by about a degree for each 5 uA of Iq there. The mix that is kept trades a little of the cold drift for that margin.

## Results

The drift is the current at z at zero input (z held at 0.9 V) at the corner, less the same sample's current at 27 C and 1.8 V scaled by the DAC's own change, over 30 fixed seeds of the kit's mismatch on the ccii and trim_dac alone (commit 06c8746 against 38c41ae, schematic).

| Corner | Drift before (uA sigma) | Now (uA sigma) | Iq ratio before | Now |
|---|---|---|---|---|
| ss_cold | 0.167 | 0.107 | 0.63 | 0.79 |
| ss_hot | | 0.066 | | 1.11 |
| ff_hot | 0.238 | 0.051 | 1.55 | 1.25 |

At ss_cold the branch mirror MN7 and MN8 now gives most of what remains (0.08 uA by sensitivity), because the branch current falls from 11 to 9 uA when cold while the input pair's gm rises.

In the macro at commit 06c8746 (schematic ccii, drawn rect_cell and mirror_bank), the stability testbench gives 53.2 deg at tt, 46.4 deg at ss_cold, 55.6 deg at ss_hot and 59.4 deg at ff_hot, with a least loop gain at 1 MHz of 20.6 at the positive peak at ff_hot. The supply testbench gives an X quiescent current of 48.7 uA at tt, 31.4 uA at ss_cold and 76.6 uA at ff_hot, and 0.468 mA of supply current at tt. Over 30 samples of the lobes testbench at commit 06c8746, the held-code residual current at D is 0.178 uA sigma at ss_cold, 0.124 uA sigma at ss_hot and 0.128 uA sigma at ff_hot, against 0.20 uA at ss_cold and 0.21 uA at ff_hot before. It includes the trim step's own 0.10 uA. The held-code lobe asymmetry is met at ff_hot (-1.82 %, 2.02 % before), just missed at ss_hot (-2.007 %, -2.24 % before) and missed at ss_cold (-3.01 %, -2.35 % before). The trimmed full-wave offset is 2.28 mV at ss_cold, 1.99 mV at ss_hot and 2.10 mV at ff_hot. The new devices shift the mismatch draws of every cell after the ccii in the netlist, so these 30 samples are not the same parts as before. On the ccii alone and the same draws, its own lobe spread at ss_cold fell from 0.92 % to 0.79 % sigma (ccii-lobe-spread.md), so the worse ss_cold figure comes from the other cells' draws and from the Z copies, which still set most of the spread there.
