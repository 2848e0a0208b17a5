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
| `make lobes-long CORNER=tt SAMPLES=10` | lobes bench, tt, 10 fixed-seed samples, code held | rect_cell and mirror_bank extracted, other cells schematic | A check of the target, so its rows are not judged on 10 samples. Asymmetry mean +/- 3 sigma -2.16 % to 2.56 %, trimmed full-wave offset -1.25 to 1.75 mV, untrimmed input current 1.49 uA sigma, codes from -10 to +5 LSB, none beyond the range. This check ran on the design of commit abf514b, before the signal-path and Z-copy repairs. On the final design the 30-sample row at tt gives 1.80 % (mean - 3 sigma -1.797 %, whole sign-off of commit 9dca371, and the same in the 1 ohm half of the route run below). |

The runs below are of the final design, with rect_cell and mirror_bank extracted and the other cells schematic. Each line gives mean +/- 3 sigma, and the limit of every asymmetry figure is +/-2 %, of every trimmed offset +/-2 mV.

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

At ss_cold the held-code residual at D spreads to 0.20 uA sigma, against 0.09 uA at tt, because each sample's ccii offset drifts between 27 C and -40 C, and a systematic lobe imbalance of about -0.2 to -0.4 % adds to it at the slow corners. signoff/pending lists the held-code rows with these figures.

## Output reference route

Every output is read against the vcmo pin, so the route from that pin to your reference should leave the lobe asymmetry alone, although the three R_o returns carry 2 max(i, 0) through it. `make lobes-route` runs the lobes bench at tt over the 30 fixed seeds of the lobe_asymmetry row twice, with the bench's vcmo route at 1 ohm and at 10 ohm, and writes the move of each sample and of mean +/- 3 sigma to build/lobes_route_tt.md. The design review (R4) asks for a move under 0.05 %.

| Target | Run | Netlist | Commit | Result |
|---|---|---|---|---|
| `make lobes-route ROUTE_SAMPLES=30` | lobes bench, tt, 30 fixed-seed samples at 1 ohm and at 10 ohm, each trimmed | schematic with rect_cell and mirror_bank extracted | 0ffcc17, and again 64291c5 | Met. Mean +/- 3 sigma moves from -1.7970 to 1.1483 % at 1 ohm to -1.7977 to 1.1475 % at 10 ohm (-0.0007 % and -0.0008 %), and no sample moves by more than 0.0010 %. Each sample keeps its trim code at both routes. |

The run on commit 64291c5 gave the same figures to every printed digit, with the record written by the target itself. The moves are at the resolution with which the bench reads the outputs (1 uV on a 100 mV lobe, 0.001 %), so the true move is no larger than that, fifty times under the 0.05 %. The 1 ohm half repeats the locked row at tt to every printed digit (-1.797 to 1.148 %).

The route is the parameter vcmo_route of the bench fixture, 1 ohm unless a run sets it. The lobes bench is a command, and it reads the route from `signoff sim ... --at vcmo_route=R`, which passes it as SIGNOFF_VCMO_ROUTE. It writes the route into its deck after the fixture, because ngspice keeps the last `.param` of a name, and the fixture's default would otherwise overwrite the value that `--at` puts in the run's header. For the same reason a plain deck run with `--at vcmo_route=R` keeps 1 ohm, and `-D` cannot reach the parameter at all, because it sets only the configuration's [vars].

## Crossings

`make crossings` ran every block testbench (except res_array, which has no supply) and the macro benches fw_dc, fw_small, offset, wakeup, supply, powerdown, stability and headroom once at each crossing of benches/crossings/corners.toml, with rect_cell and mirror_bank extracted in the macro benches. The figures are the rows of the rectifier's sign-off, judged at the crossings.

| Row | Limit | ss, -40 C, 1.71 V, nominal passives | ff, 125 C, 1.71 V | ff, -40 C, 1.89 V | sf, 27 C | fs, 27 C | ss_hot, passives low | ff_hot, passives high |
|---|---|---|---|---|---|---|---|---|
| function (%) | 10 % max | 1.15 | 1.56 | 0.836 | 1.38 | 0.938 | 1.57 | 1.89 |
| fw_dc_error (%) | +/-4 % | -0.563 | -0.0203 | -0.319 | -0.533 | -0.335 | -0.7 | 0.835 |
| fw_offset (mV) | +/-2 mV | 0.106 | 1.22 | 0.218 | 0.194 | 0.393 | 0.277 | 1.72 |
| fw_incremental (mV) | 5.41 to 7.33 mV | 6.13 | 5.84 | 6.08 | 6.06 | 5.92 | 5.9 | 5.81 |
| wakeup (us) | 2 us max | 0.96 | 0.742 | 0.867 | 0.829 | 0.791 | 0.78 | 0.745 |
| supply_current (mA) | 0.9 mA max (tt only) | 0.435 | 0.505 | 0.445 | 0.434 | 0.53 | 0.589 | 0.487 |
| powerdown_current (uA) | 2 uA max (ff_hot only) | 0.578 | 0.318 | 0.736 | 0.23 | 0.265 | 0.0817 | 0.347 |
| loop_stability (deg) | 45 deg min | 50.8 | 56.9 | 52.6 | 58.1 | 46.5 | 53.7 | 55.6 |
| lobe_balance_corners (%) | +/-1 % | -0.166 | 0.0736 | 0.135 | -0.15 | 0.2 | -0.00982 | 0.242 |
| powerdown_output_offset (mV) | 0.1 mV max | 0.000155 | 0.00129 | 0.000164 | 0.000225 | 0.000241 | 0.000777 | 0.00147 |
| powerdown_x_current (uA) | +/-0.1 uA | 1.01e-05 | -0.00168 | 1.59e-05 | 3.23e-06 | -1.36e-05 | -0.00118 | -0.00167 |
| x_quiescent_current (uA) | 12 to 150 uA | 34.5 | 65.6 | 37.7 | 32 | 79.3 | 106 | 55.9 |
| signal_path_saturation (V) | 0.05 V min | 0.102 | -0.124 | 0.117 | 0.0929 | -0.0292 | -0.0384 | -0.169 |
| loop_diode_drains (V) | 0 V min | 0.479 | 0.0721 | 0.352 | 0.254 | 0.231 | 0.196 | 0.0724 |
| md1_idle_current (uA) | 0.03 to 0.3 uA | 0.0409 | 0.124 | 0.054 | 0.11 | 0.0489 | 0.0502 | 0.143 |
| md3_idle_current (uA) | 0.03 to 0.3 uA | 0.0566 | 0.207 | 0.129 | 0.0607 | 0.201 | 0.217 | 0.236 |

Every block testbench ran at every crossing without failure. In the ccii testbench every bias device keeps at least 64 mV between its Vds and its Vdsat and the Z copies at least 58 mV at the 120 uA peak (ss_hot with low passives), except the MN7 and MN8 branch mirror, which is left at the triode edge by design (-42 to +28 mV). Its loop gain at 1 MHz stays at 21 or more and its phase margin at 46.7 deg or more (fs). The trim DAC's step at the input (LSB times R_in) stays between 0.336 and 0.363 mV.

Every row holds at every crossing except signal_path_saturation. CM1 misses it as at the hot locked corners (its input cascode at rest, or its mains at the peak), at ff with 1.71 V, fs, ss_hot with low passives and ff_hot with high passives. With high passives at ff_hot the resistor-biased cascode gates of CM3 and CM6 also fall to -3 mV and CM2 to 28 mV, because their bias stacks drop more across high resistors. These cases are listed in signoff/pending under the same row.

The power-down current read 25 us after pd rises is 0.58 uA at ss, -40 C and 0.74 uA at ff, -40 C, 1.89 V, above the 0.36 uA at ff_hot in the whole sign-off. It is a node still discharging when the bench reads it, not a DC path: started in power-down, the macro draws 0.03 uA at ss_cold. The row names ff_hot alone, where it is met.

## Model runs

Each model run is a make target that runs one command bench of benches/model/long.toml at tt. The bench simulates the five block decks of the model at the corner, with rect_cell and mirror_bank extracted, fits the model, draws its curve, and runs the macro's fw_dc deck at a few points of the same curve for comparison. Each writes a CSV to build/model/, whose first line names the run, and keeps the run's cells.spice beside it, and `make model-plots` draws the curves of the datasheet from them with the netlist that the run's cells.spice names. The runs below were first made on commit 532edad and repeated on the resistor-array block decks, `make model-amplitude` on commit 288fe14 and `make model-frequency` and `make model-temperature` on commit 2b3ea4a, all with the netlist schematic with rect_cell and mirror_bank extracted. The repeated runs gave the figures below to every printed digit.

| Target | Curve | Transistor points | Result |
|---|---|---|---|
| `make model-amplitude` | full-wave average from 1 to 100 mV peak at 1 MHz, 21 points | 1, 3, 10, 30 and 100 mV | The model lies 1.4 % above the transistors at 1 mV (0.669 against 0.660 mV), 1.5 % at 3 mV, 0.9 % at 10 mV, 0.5 % at 30 mV and 0.31 % at 100 mV. The incremental output at 10 mV (zero-input output subtracted) is 6.09 mV from the model and 6.04 mV from the transistors, against 5.41 to 7.33 mV, and 0.436 against 0.432 mV at 1 mV. |
| `make model-frequency` | full-wave average at 100 mV peak from 10 kHz to 10 MHz, 16 points | 100 kHz, 1, 5 and 10 MHz | The model lies 0.31 % above the transistors at 100 kHz and 1 MHz, 0.69 % at 5 MHz and 1.17 % at 10 MHz. The model falls by 0.22 % from 10 kHz to 1 MHz and by 1.7 % to 10 MHz, the transistors by 0.18 % from 100 kHz to 1 MHz and by 2.5 % to 10 MHz. |
| `make model-temperature` | full-wave offset at zero input and the typical code, tt process and 1.8 V, at -40, -10, 27, 60, 90 and 125 C | each temperature | The model follows the transistors within 6 uV at every temperature, from 0.157 mV (model) and 0.151 mV (transistors) at -40 C to 0.626 and 0.631 mV at 125 C, against +/-2 mV. In the model of the first run the rise when hot is mostly the mirror bank's full-wave pedestal, which grows from 0.03 uA at 27 C to 0.29 uA at 125 C, and the idle currents of MD1 and MD3, from 0.091 to 0.131 uA each. |

`make model-amplitude` had also been run on commit fd3866a, after the block decks took the resistor array itself as the load of X and of the outputs, with the same figures.

The first frequency run showed a bump in the model's curve between 5 and 10 MHz, from a ccii table that was too sparse there (doc/failures/model-rx-table-interpolation.md). The run above is of the denser table.

The 300-sample held-code run at tt was repeated on the same design for the datasheet's histogram (`make lobes-long CORNER=tt SAMPLES=300`, then `make lobes-histogram`), and gave the figures of the table above to every digit.

## Model fault

The planted fault tests/faults/short_z_copy.patch draws the NMOS Z copy MNZ 190 um wide instead of 200 um. On a patched copy at tt, the headroom bench gives a lobe asymmetry of 8.11 % without mismatch (lobe_balance_corners, limit +/-1 %), and the model bench sees alpha_n fall from 1.0004 to 0.9626 and the zero-input current into D rise from 0.08 to 2.60 uA. The model then predicts 8.25 % of lobe asymmetry, while its agreement with the transistors on fw_dc stays at 0.21 %, because model and transistors move together. The whole sign-off runs the fault against lobe_balance_corners at every corner.
