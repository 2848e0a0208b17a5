# ccii: untrimmed offset current above the trim range

The trim DAC's full scale of 5.1 uA must cover 4 sigma of the untrimmed offset current at D, which asks for 1.27 uA sigma or less at tt. Over 300 samples of the lobes testbench at tt the offset was 1.74 uA sigma. On the ccii alone (z held at 0.9 V, zero input, 30 fixed seeds of the kit's mismatch) it is 1.82 uA sigma at commit 38c41ae and 1.85 uA sigma at commit 06c8746, so saturating the branch mirror did not lower it.

## Cause

The shares below are each pair's sensitivity of the z current to a threshold shift, taken from the simulator at tt, times the pair matching constant of the architecture's headroom table over the root of the gate area. Their root sum is 1.69 uA, a tenth under the 1.85 uA of the kit's mismatch.

| Pair | Sensitivity (mS) | Area a device (um2) | Share (uA sigma) |
|---|---|---|---|
| M1, M2 (input pair) | 0.97 | 60 | 0.97 |
| MN7, MN8 (branch mirror) | 0.40 | 4.8 | 0.87 |
| MP3, MP4 (fold sources) | 0.90 | 95.5 | 0.76 |
| MNX, MNZ | 1.08 | 200 | 0.59 |
| MPX, MPZ | 0.75 | 550 | 0.49 |

The fold devices count at their own gm against the input pair's, and every one of them sits on a node of the ccii loop, so each added square micron costs phase margin at ss_cold, which has 46.4 deg against 45.

## Attempts

| Change | Root sum (uA sigma) | Phase margin tt, ss_cold, ccii testbench (deg) | Finding |
|---|---|---|---|
| MN7, MN8 at 30/1.5 (45 um2) | | 38.3, 35.6 | the mirror pole sets the loop's margin |
| M1, M2 at 60/2 | 1.67 | 52.0, 46.4 | the fold's share grows as the pair's gm falls |
| M1, M2 at 60/1.5 | 1.66 | 52.8, 47.0 | as above |
| MP3, MP4 at 251/2, the same current | 1.55 | 44.9, 38.1 | the fold node's capacitance |
| MNX, MNZ at 100/2 with tail and fold shares that rise with temperature, MN7, MN8 at 14/0.4 (commit ce330e0) | | 58.7, 47.4 | 1.83 uA sigma in the lobes testbench over the 30 samples of the whole sign-off at tt, against 1.85 uA on commit 0493ab8 |

None reaches 1.27 uA within the margin that the loop has. The offset falls only with a higher gm of the input pair against the fold (a larger tail current with a larger compensation capacitor, or a wider pair in weak inversion), which needs phase margin that the ccii does not have at ss_cold. A DAC with a 7 uA full scale at the same step, or a sixth trim bit, would cover 4 sigma instead (trim_dac-range-against-step.md).
