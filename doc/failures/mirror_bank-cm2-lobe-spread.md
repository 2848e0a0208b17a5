# mirror_bank: CM2 area does not narrow the lobe spread

CM2 is the one mirror that separates the full-wave lobes, so its copy error between the standing current and the 120 uA peak is the bank's part of the lobe asymmetry. With 90/2.5 um mains, 30 mismatch samples of the mirror_bank block testbench at ss_cold gave a sigma of 0.30 %, above the 0.25 % that the architecture's lobe budget gives each unshared pair (Budgets).

## Cause

Wider mains at the same length did not help, and they cost CM2's pole:

| CM2 mains (um) | Area (um2) | Lobe sigma, ss_cold | CM2 pole, ss_hot (MHz) |
|---|---|---|---|
| 90/2.5 | 225 | 0.302 % | 13.5 |
| 112.5/2.5 | 281 | 0.303 % | 11.4 |
| 120/2.5 | 300 | 0.303 % | 10.8 |
| 90/3.125 | 281 | 0.237 % | 10.6 |
| 72/3.125 | 225 | 0.230 % | 12.4 |
| 60/3.75 | 225 | 0.176 % | 11.4 |

At the peak the mains are in strong inversion, where a pair's current error is its threshold mismatch over its overdrive. Widening a device divides both by the same factor, so the error goes as 1/L alone, while the gate area on n3 sets the pole.

## Fix

The CM2 mains are 72/3.1 um, with the area and pole of the first size. Their larger Vdsat at the peak needs vcn2 about 25 mV higher, so MCN is 2.5/4 um. The 60/3.75 um mains were left 6 to 24 mV out of triode at the peak with that vcn2, and were not taken further.

## Longer mains after the bank rework

With CM1 on standard-Vt mains behind a follower, the 60/3.75 um mains fit. The CM2 mains (M2IN, M2S and M2H) are now 60/3.75 um in three fingers, and MCN is 2.5/5 um to raise vcn2 for their larger Vdsat at the peak. The cell keeps its placement and shrinks from 171.42 x 367.73 um to 171.42 x 361.73 um (62008 um2). The design is commit 2ac7c23, and the figures before it are of commit 0493ab8.

Over 30 fixed-seed samples of the mirror_bank block testbench (`signoff sim benches/blocks/blocks.toml mirror_bank --corner C --samples 30 -j 2`, schematic), the sigma of `lobe_asymmetry_pct` fell as follows:

| Corner | 72/3.1 um (%) | 60/3.75 um (%) |
|---|---|---|
| tt | 0.200 | 0.157 |
| ss_cold | 0.237 | 0.190 |

CM2's pole (`pole_cm2_mhz`, mirror_bank block testbench) falls with the longer mains but stays above 10 MHz. CM1's pole on the extracted cell is unchanged within 0.003 MHz.

| Corner | CM2 pole, schematic (MHz) | CM2 pole, extracted (MHz) | CM1 pole, extracted (MHz) | Peaking s to fw, extracted (dB) |
|---|---|---|---|---|
| tt | 15.33 to 13.80 | 14.79 to 13.32 | 15.48 to 15.48 | 0.31 to 0.30 |
| ss_cold | 17.38 to 15.62 | 16.79 to 15.09 | 17.94 to 17.94 | 0.43 to 0.43 |
| ss_hot | 12.54 to 11.31 | 12.10 to 10.92 | 12.61 to 12.61 | 0.15 to 0.15 |
| ff_hot | 12.61 to 11.35 | 12.16 to 10.95 | 13.11 to 13.10 | 0.18 to 0.17 |

The extracted figures are from `signoff sim signoff/mirror_bank.toml mirror_bank --corner C`, and `signoff run signoff/mirror_bank.toml` gives SIGNOFF PASS on commit 2ac7c23.

The headroom bench (`make sim BENCH=headroom CORNER=C`, rect_cell and mirror_bank extracted) meets signal_path_saturation at every locked corner:

| Corner | Least margin (mV) | Set by | Least CM2 margin (mV) | Set by |
|---|---|---|---|---|
| tt | 78.7 | M1F at -100 mV | 83.5 | M2H at +100 mV |
| ss_cold | 63.4 | M1GS1 at -100 mV | 84.4 | M2H at +100 mV |
| ss_hot | 61.3 | MPZC at +100 mV | 80.4 | M2INC at -100 mV |
| ff_hot | 59.6 | M2INC at -100 mV | 59.6 | M2INC at -100 mV |

Note that the headroom bench's shadows of M2IN, M2S and M2H still carry 72/3.1 um, so its CM2 main margins are those of the old size at the new Vgs. Rerun with 60/3.75 um shadows, the CM2 main margins are 1 to 3 mV lower, which puts CM2's least margin at 80.8 mV at tt and 81.7 mV at ss_cold (M2H at +100 mV) and leaves the mains 75.5 mV at the ff_hot peak. The least margin of each corner does not change. The shadow sizes in benches/headroom.sp must follow the schematic.

The macro benches below ran on commit 2ac7c23 with rect_cell and mirror_bank extracted. The wakeup at ss_cold (`make sim BENCH=wakeup CORNER=ss_cold`) is 1.553 us, against 1.552 us with the drawn cell of commit 0493ab8. The lobes bench at tt over 30 samples (`signoff sim signoff/rectifier.toml lobes --corner tt --samples 30 -j 2`) gives a lobe_asymmetry of -1.96 % (mean -0.24 %, sigma 0.574 %), against the -2.01 % (sigma about 0.61 %) that the row gave before this change. A row at 1.8 % needs a sigma near 0.52 % with this mean. Even a bank without any lobe spread (0.157 % at tt in its testbench) would leave about 0.55 %, so the rest has to come from the ccii's Z copies.

At ss_cold the same bench still misses the held-code row, at -2.57 % (mean -0.27 %, sigma 0.765 %), against the -2.60 % that it gave before this change. The spread there comes mostly from the ccii's offset drift between 27 C and the corner (lobes-held-code-corners.md).
