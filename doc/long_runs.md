# Long runs

Runs too long for CI are make targets. Each is recorded here with its result, whether it met its row or not.

| Target | Run | Netlist | Result |
|---|---|---|---|
| `make lobes-long` | lobes bench, tt, 300 fixed-seed mismatch samples, each trimmed | schematic | lobe asymmetry mean +/- 3 sigma 1.87 % (limit 2 %), met. Per-sample figures from -1.32 % to +1.82 %, sigma 0.54 %. Trim codes from -15 to +14 LSB, residual input current within +/-0.18 uA. |

The run used the design as committed with the 1/3 uA trim step and the ccii, rect_cell and mirror_bank of the same commit.

## Held-code runs

From the R_in-tracking DAC on, `make lobes-long CORNER=name SAMPLES=count` (tt and 300 by default) trims each sample at 27 C and 1.8 V, holds its code at the corner, and writes a summary to build/lobes_CORNER_SAMPLES.md. The summary gives the mean, the sigma and mean +/- 3 sigma of the asymmetry, the trimmed and untrimmed full-wave offsets and the input current at D, and a histogram of the codes.

| Target | Run | Netlist | Result |
|---|---|---|---|
| `make lobes-long CORNER=tt SAMPLES=10` | lobes bench, tt, 10 fixed-seed samples, code held | rect_cell and mirror_bank extracted, other cells schematic | A check of the target, so its rows are not judged on 10 samples. Asymmetry mean +/- 3 sigma -2.16 % to 2.56 %, trimmed full-wave offset -1.25 to 1.75 mV, untrimmed input current 1.49 uA sigma, codes from -10 to +5 LSB, none beyond the range. This check ran on the design of commit abf514b, before the signal-path and Z-copy repairs. On the design of commit 9dca371 the 30-sample row at tt gave 1.80 % (mean - 3 sigma -1.797 %, whole sign-off), on the design of commit ce330e0 it gives 1.25 %, and on commit 9905946, whose two new devices shift the draws, 1.41 %. |

The present design is that of commit 9905946, which adds the ccii's Miller network (CM and RM). The network carries no DC current, but its two devices take mismatch draws of their own and shift the draws of every device after them, so each seed gives another sample than on commit ce330e0. The lobes bench at tt on the ccii of commit ce330e0 with both devices added and tied to vss, which makes the same draws without the network, repeats the 30-sample figures of commit 9905946 to every printed digit (lobe asymmetry -1.405 to 0.861 %, trimmed full-wave offset -0.727 to 1.167 mV). The run below is of commit 9905946, with rect_cell and mirror_bank extracted and the other cells schematic.

| Target | Samples | Lobe asymmetry (%) | Trimmed full-wave offset (mV) | Untrimmed full-wave offset, mean and sigma (mV) | Input current before trim, sigma (uA) | Input current left at the held code, sigma (uA) | Codes used (LSB) | Result |
|---|---|---|---|---|---|---|---|---|
| `make lobes-long CORNER=ss_cold SAMPLES=300` | 300 | -1.80 to 1.43 | -1.11 to 1.39 | 1.31, 1.07 | 1.68 | 0.125 | -13 to +14 | met, and within the 1.8 % that the design asks of the worst corner over 300 samples |

The samples run from -1.72 to +1.22 %, none beyond 1.8 %, and mean - 3 sigma is -1.796 %, 0.004 % inside the 1.8 % asked. No sample ran beyond the trim range. The same draws give -1.92 % at ss_cold over the 30 samples of the whole sign-off, against -1.73 % on commit ce330e0. The 300-sample run at ff_hot and the route run were not repeated on commit 9905946.

The runs below are of the design of commit ce330e0, with rect_cell and mirror_bank extracted and the other cells schematic, on which every row of the whole sign-off is met. Each line gives mean +/- 3 sigma, and the limit of every asymmetry figure is +/-2 %, of every trimmed offset +/-2 mV. ss_cold is the worst corner of the 30-sample rows (-1.73 % in the whole sign-off).

| Target | Samples | Lobe asymmetry (%) | Trimmed full-wave offset (mV) | Untrimmed full-wave offset, mean and sigma (mV) | Input current before trim, sigma (uA) | Input current left at the held code, sigma (uA) | Codes used (LSB) | Result |
|---|---|---|---|---|---|---|---|---|
| `make lobes-long CORNER=ss_cold SAMPLES=300` | 300 | -1.81 to 1.48 | -1.10 to 1.44 | 1.32, 1.04 | 1.68 | 0.133 | -12 to +14 | met against the +/-2 % limit; 0.01 % over the 1.8 % that the design asks of the worst corner over 300 samples |
| `make lobes-long CORNER=ff_hot SAMPLES=100` | 100 | -0.89 to 1.20 | -0.44 to 1.08 | 1.49, 1.08 | 1.84 | 0.111 | -13 to +14 | met |

| Correction (LSB) | Code | ss_cold, 300 | ff_hot, 100 |
|---|---|---|---|
| -13 | 11101 | 0 | 1 |
| -12 | 11100 | 2 | 0 |
| -11 | 11011 | 1 | 2 |
| -10 | 11010 | 5 | 2 |
| -9 | 11001 | 5 | 1 |
| -8 | 11000 | 11 | 3 |
| -7 | 10111 | 7 | 2 |
| -6 | 10110 | 5 | 3 |
| -5 | 10101 | 13 | 4 |
| -4 | 10100 | 29 | 3 |
| -3 | 10011 | 23 | 11 |
| -2 | 10010 | 28 | 8 |
| -1 | 10001 | 23 | 6 |
| +0 | 00000 | 24 | 3 |
| +1 | 00001 | 26 | 10 |
| +2 | 00010 | 22 | 12 |
| +3 | 00011 | 15 | 2 |
| +4 | 00100 | 12 | 4 |
| +5 | 00101 | 15 | 6 |
| +6 | 00110 | 9 | 4 |
| +7 | 00111 | 7 | 3 |
| +8 | 01000 | 6 | 4 |
| +9 | 01001 | 5 | 1 |
| +10 | 01010 | 3 | 3 |
| +11 | 01011 | 1 | 0 |
| +12 | 01100 | 2 | 0 |
| +13 | 01101 | 0 | 1 |
| +14 | 01110 | 1 | 1 |

No sample ran beyond the trim range (+/-15 LSB). The input current before trim is read at 27 C and 1.8 V on each sample's own process, so the ss_cold run gives it for the ss process at 27 C (1.68 uA sigma over 300 samples). The trim-steps run reads the full scale only at the locked corners, not at ss and 27 C. At ss_cold the samples run from -1.43 to +1.88 %, none beyond 2 % and one beyond 1.8 %, and the -1.81 % end of mean - 3 sigma is 0.01 % over the 1.8 % asked, with a sigma of 0.55 % against 0.50 % in the 30 samples of the whole sign-off. The 300-sample run at tt was not repeated on this design.

### Runs of the earlier design

The runs below are of the design of commit 9dca371, before the ccii's Z copies, tail and fold sources, CM1 and CM2 were reworked.

| Target | Samples | Lobe asymmetry (%) | Trimmed full-wave offset (mV) | Untrimmed full-wave offset, mean and sigma (mV) | Input current before trim, sigma (uA) | Codes used (LSB) | Result |
|---|---|---|---|---|---|---|---|
| `make lobes-long CORNER=tt SAMPLES=300` | 300 | -1.81 to 1.73 | -1.02 to 1.66 | 1.49, 1.13 | 1.74 | -13 to +14 | met, but above the 1.5 % that the design review asks of the worst corner |
| `make lobes-long CORNER=ss_cold SAMPLES=300` | 300 | -2.41 to 2.04 | -1.46 to 2.10 | 1.40, 1.13 | 1.69 | -13 to +14 | missed (asymmetry and offset); the worst corner |
| `make lobes-long CORNER=ss_hot SAMPLES=100` | 100 | -2.23 to 1.83 | -0.76 to 1.83 | 1.64, 1.19 | 1.73 | -10 to +14 | missed (asymmetry) |
| `make lobes-long CORNER=ff_hot SAMPLES=100` | 100 | -1.58 to 2.39 | 0.10 to 2.04 | 2.11, 1.17 | 1.80 | -10 to +14 | missed (asymmetry and offset) |

No sample ran beyond the trim range (+/-15 LSB) in any run, but the untrimmed input current of 1.7 uA sigma puts the full scale of 5.1 uA at 2.9 sigma, not the 4 sigma that the design review asks (R12). The code histograms follow.

| Correction (LSB) | Code | tt, 300 | ss_cold, 300 | ss_hot, 100 | ff_hot, 100 |
|---|---|---|---|---|---|
| -13 | 11101 | 1 | 1 | 0 | 0 |
| -11 | 11011 | 2 | 0 | 0 | 0 |
| -10 | 11010 | 9 | 4 | 1 | 2 |
| -9 | 11001 | 6 | 9 | 1 | 2 |
| -8 | 11000 | 10 | 7 | 2 | 4 |
| -7 | 10111 | 11 | 11 | 4 | 3 |
| -6 | 10110 | 11 | 14 | 4 | 3 |
| -5 | 10101 | 14 | 17 | 4 | 4 |
| -4 | 10100 | 15 | 15 | 4 | 4 |
| -3 | 10011 | 24 | 17 | 6 | 9 |
| -2 | 10010 | 21 | 27 | 10 | 7 |
| -1 | 10001 | 18 | 21 | 8 | 7 |
| +0 | 00000 | 30 | 29 | 8 | 8 |
| +1 | 00001 | 25 | 23 | 6 | 7 |
| +2 | 00010 | 26 | 28 | 12 | 11 |
| +3 | 00011 | 21 | 22 | 8 | 7 |
| +4 | 00100 | 10 | 10 | 4 | 3 |
| +5 | 00101 | 10 | 10 | 2 | 2 |
| +6 | 00110 | 8 | 9 | 3 | 4 |
| +7 | 00111 | 4 | 5 | 4 | 2 |
| +8 | 01000 | 8 | 9 | 2 | 2 |
| +9 | 01001 | 8 | 6 | 3 | 3 |
| +10 | 01010 | 3 | 1 | 0 | 1 |
| +11 | 01011 | 1 | 2 | 2 | 2 |
| +12 | 01100 | 2 | 1 | 0 | 1 |
| +13 | 01101 | 1 | 1 | 1 | 0 |
| +14 | 01110 | 1 | 1 | 1 | 2 |

On that design the held-code residual at D spread to 0.20 uA sigma at ss_cold, against 0.09 uA at tt, because each sample's ccii offset drifted between 27 C and -40 C, and a systematic lobe imbalance of about -0.2 to -0.4 % added to it at the slow corners.

## Output reference route

Every output is read against the vcmo pin, so the route from that pin to your reference should leave the lobe asymmetry alone, although the three R_o returns carry 2 max(i, 0) through it. `make lobes-route` runs the lobes bench at tt over the 30 fixed seeds of the lobe_asymmetry row twice, with the bench's vcmo route at 1 ohm and at 10 ohm, and writes the move of each sample and of mean +/- 3 sigma to build/lobes_route_tt.md. The design review (R4) asks for a move under 0.05 %.

| Target | Run | Netlist | Commit | Result |
|---|---|---|---|---|
| `make lobes-route ROUTE_SAMPLES=30` | lobes bench, tt, 30 fixed-seed samples at 1 ohm and at 10 ohm, each trimmed | schematic with rect_cell and mirror_bank extracted | ce330e0 | Met. Mean +/- 3 sigma moves from -1.2536 to 0.8717 % at 1 ohm to -1.2541 to 0.8716 % at 10 ohm (-0.0005 % and -0.0002 %), and no sample moves by more than 0.0010 %. |

The same run on the earlier designs of commits 0ffcc17 and 64291c5 moved mean +/- 3 sigma by -0.0007 and -0.0008 %, and no sample by more than 0.0010 %. The moves are at the resolution with which the bench reads the outputs (1 uV on a 100 mV lobe, 0.001 %), so the true move is no larger than that, fifty times under the 0.05 %. The 1 ohm half repeats the locked row of the whole sign-off at tt to every printed digit (-1.254 to 0.872 %).

The route is the parameter vcmo_route of the bench fixture, 1 ohm unless a run sets it. The lobes bench is a command, and it reads the route from `signoff sim ... --at vcmo_route=R`, which passes it as SIGNOFF_VCMO_ROUTE. It writes the route into its deck after the fixture, because ngspice keeps the last `.param` of a name, and the fixture's default would otherwise overwrite the value that `--at` puts in the run's header. For the same reason a plain deck run with `--at vcmo_route=R` keeps 1 ohm, and `-D` cannot reach the parameter at all, because it sets only the configuration's [vars].

## Crossings

`make crossings` ran every block testbench (except res_array, which has no supply) and the macro benches fw_dc, fw_small, offset, wakeup, supply, powerdown, stability and headroom once at each crossing of benches/crossings/corners.toml, on commit ce330e0, with rect_cell and mirror_bank extracted in the macro benches and the other cells schematic. The figures are the rows of the rectifier's sign-off, judged at the crossings. The loop_stability line and the ccii testbench figures below come from commit 9905946 (the ccii with its Miller network, and the ccii loop read by voltage and current injection), for which the stability and headroom benches and the ccii testbench ran again at every crossing. The network carries no DC current, and that headroom run repeats the signal_path_saturation line to every printed digit.

| Row | Limit | ss, -40 C, 1.71 V, nominal passives | ff, 125 C, 1.71 V | ff, -40 C, 1.89 V | sf, 27 C | fs, 27 C | ss_hot, passives low | ff_hot, passives high |
|---|---|---|---|---|---|---|---|---|
| function (%) | 10 % max | 1.34 | 1.88 | 1.04 | 1.43 | 1.39 | 1.99 | 1.63 |
| fw_dc_error (%) | +/-4 % | -0.595 | -0.881 | -0.447 | -0.583 | -0.596 | -0.88 | -0.691 |
| fw_offset (mV) | +/-2 mV | 0.102 | 0.268 | 0.158 | 0.159 | 0.198 | 0.192 | 0.365 |
| fw_incremental (mV) | 5.41 to 7.33 mV | 6.12 | 5.91 | 6.08 | 6.07 | 6 | 5.99 | 5.84 |
| wakeup (us) | 2 us max | 1.52 | 0.845 | 1.29 | 1.47 | 0.976 | 1.03 | 0.903 |
| supply_current (mA) | 0.9 mA max (tt only) | 0.519 | 0.571 | 0.564 | 0.508 | 0.622 | 0.595 | 0.573 |
| powerdown_current (uA) | 2 uA max (ff_hot only) | 0.00285 | 0.249 | 0.00632 | 0.00205 | 0.0124 | 0.0288 | 0.279 |
| loop_stability (deg) | 45 deg min | 52 | 63.7 | 55.8 | 62.9 | 55.1 | 63.1 | 62.1 |
| lobe_balance_corners (%) | +/-1 % | -0.373 | -0.0629 | 0.026 | -0.155 | -0.171 | -0.518 | 0.145 |
| powerdown_output_offset (mV) | 0.1 mV max | 8.39e-06 | 0.00129 | 0.00016 | 0.000229 | 0.000232 | 0.000776 | 0.00147 |
| powerdown_x_current (uA) | +/-0.1 uA | 3.51e-06 | -0.00156 | 1.06e-05 | -1.47e-05 | -3.91e-05 | -0.00113 | -0.00155 |
| x_quiescent_current (uA) | 12 to 150 uA | 53.2 | 73.9 | 74.5 | 44.8 | 101 | 80.2 | 75.4 |
| signal_path_saturation (V) | 0.05 V min | 0.0629 | 0.0601 | 0.0689 | 0.0722 | 0.0807 | 0.0476, missed | 0.0596 |
| loop_diode_drains (V) | 0 V min | 0.479 | 0.0721 | 0.352 | 0.254 | 0.233 | 0.198 | 0.0725 |
| md1_idle_current (uA) | 0.03 to 0.3 uA | 0.0548 | 0.104 | 0.0626 | 0.0817 | 0.0792 | 0.0996 | 0.123 |
| md3_idle_current (uA) | 0.03 to 0.3 uA | 0.0488 | 0.151 | 0.088 | 0.0741 | 0.106 | 0.108 | 0.178 |

Every block testbench ran at every crossing without a failed run. CM1 now keeps at least 57.0 mV at every crossing (least at ss_hot with low passives), and CM3 and CM6, whose cascode gates now follow their mirrors, at least 68.8 mV. Every row holds at every crossing except signal_path_saturation at ss_hot with low passives, where the PMOS Z cascode MPZC keeps 47.6 mV at the +100 mV peak. There D rises to 1.329 V at the peak, which leaves 0.38 V below 1.71 V for MPZ and MPZC together (the positive-peak stack of design review S3). signoff/pending lists the case.

In the ccii testbench the phase margin stays at 55.8 deg or more (ss, -40 C, nominal passives) and the loop gain at 1 MHz at 20.9 or more (ff, 125 C, 1.71 V, at +100 mV), and the zero-input Z current within 0.034 uA. Every current-carrying device of the ccii keeps at least 50 mV between its Vds and its Vdsat except the fold cascode MP6 at -100 mV at ff_hot with high passives (48.4 mV), which signoff/pending also lists. At ff, 125 C, 1.71 V MP6 keeps 52.8 mV. The branch mirror MN7 and MN8 keeps 109 mV or more at every crossing. CM1's pole in the mirror_bank testbench stays at 14.0 MHz or more and CM2's at 11.3 MHz or more, and the trim DAC's step at the input (LSB times R_in) between 0.336 and 0.363 mV.

## Model runs

Each model run is a make target that runs one command bench of benches/model/long.toml at tt. The bench simulates the five block decks of the model at the corner, with rect_cell and mirror_bank extracted, fits the model, draws its curve, and runs the macro's fw_dc deck at a few points of the same curve for comparison. Each writes a CSV to build/model/, whose first line names the run, and keeps the run's cells.spice beside it, and `make model-plots` draws the curves of the datasheet from them with the netlist that the run's cells.spice names. The runs below were made with `make model-runs` on commit ce330e0, with the netlist schematic with rect_cell and mirror_bank extracted.

| Target | Curve | Transistor points | Result |
|---|---|---|---|
| `make model-amplitude` | full-wave average from 1 to 100 mV peak at 1 MHz, 21 points | 1, 3, 10, 30 and 100 mV | The model lies 2.1 % above the transistors at 1 mV (0.632 against 0.619 mV), 1.9 % at 3 mV, 1.0 % at 10 mV, 0.55 % at 30 mV and 0.34 % at 100 mV. The incremental output at 10 mV (zero-input output subtracted) is 6.11 mV from the model and 6.05 mV from the transistors, against 5.41 to 7.33 mV, and 0.457 against 0.443 mV at 1 mV. |
| `make model-frequency` | full-wave average at 100 mV peak from 10 kHz to 10 MHz, 16 points | 100 kHz, 1, 5 and 10 MHz | The model lies 0.35 % above the transistors at 100 kHz, 0.34 % at 1 MHz, 0.67 % at 5 MHz and 1.14 % at 10 MHz. The model falls by 0.22 % from 10 kHz to 1 MHz and by 2.2 % to 10 MHz, the transistors by 0.19 % from 100 kHz to 1 MHz and by 2.9 % to 10 MHz. |
| `make model-temperature` | full-wave offset at zero input and the typical code, tt process and 1.8 V, at -40, -10, 27, 60, 90 and 125 C | each temperature | The model follows the transistors within 1.4 uV at every temperature, from 0.124 mV (model and transistors) at -40 C to 0.257 and 0.258 mV at 125 C, against +/-2 mV. |

The first frequency run showed a bump in the model's curve between 5 and 10 MHz, from a ccii table that was too sparse there (the failure note "Model: Rx table too sparse above 3 MHz"). The runs above are of the denser table.

## Model fault

The planted fault tests/faults/short_z_copy.patch draws the NMOS Z copy MNZ 95 um wide instead of the 100 um of MNX. On a patched copy of commit ce330e0 at tt, the headroom bench (`make sim BENCH=headroom CORNER=tt`) gives a lobe asymmetry of 9.42 % without mismatch (lobe_balance_corners, limit +/-1 %) and MD3 idling at 3.33 uA, and the model bench (`signoff sim signoff/rectifier.toml model --corner tt`) sees alpha_n fall from 1.00043 to 0.9658 and the zero-input current into D rise from 0.007 to 3.36 uA. The model then predicts 9.56 % of lobe asymmetry, while its agreement with the transistors on fw_dc stays at 0.26 % (0.34 % unpatched), because model and transistors move together. The whole sign-off runs the fault against lobe_balance_corners at every corner.
