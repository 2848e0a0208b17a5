# sansdiode-rectifier

sansdiode-rectifier is a SKY130 analog hard macro, at transistor level, that rectifies a carrier of up to 100 mV peak around a 0.9 V common mode without any diode in the signal path. One current-mode structure gives a positive half-wave output (hwp), a negative half-wave output (hwn) and a full-wave output (fw), each referred to the vcmo pin. It runs from 1.71 to 1.89 V over -40 to 125 C and is meant for the pickup channel of an eddy-current proximity sensor, where any offset or lobe mismatch reads as target distance.

A class-AB CCII turns the input voltage into a current through R_in. The class-AB dual translinear-loop cell MD1 to MD4 splits that current by polarity at node D, and a cascoded mirror bank routes each polarity to the outputs, where resistors ratioed to R_in turn the currents back into voltages. A 5-bit sign-magnitude current DAC trims the offset at D, and a bias block derives every current from the 10 uA bench current and gates them all in power-down. The technique follows M. Kumngern, "A new versatile precision rectifier", IET Circuits, Devices and Systems, Sections 2 and 3.

```
 vin --(1 kohm, bench)--> y +------+ x --+-- R_in --- vcm
                            | ccii |<-xs-'
   pd ----------------------+--+---+
                               | z          i_z = alpha beta (vin - vcm) / (R_in + Rx)
 trim[4:0] -> trim_dac ------> D
                               |
                     +---------+---------+
                     | rect_cell         |  MD2, MD4 diodes at 1 uA set the loop,
                     | MD1 (n)   MD3 (p) |  MD1, MD3 idle near 0.1 uA
                     +---+-----------+---+
                         s           n3
                     +---+-----------+---+
                     | mirror_bank CM1 to CM6 |
                     +---+-------+-------+---+
                        fw      hwp     hwn ---- R_o (x3, res_array) ---- vcmo
 ibias, pd -> bias_dist -> every bias current, and vrect (rest level of D)
```

The [datasheet](doc/datasheet.md) is the user guide: pins and their currents, electrical characteristics over the locked corners, trim, power-down and application notes, and the main curves.

## Results

Every figure below comes from the whole sign-off, `signoff run signoff/rectifier.toml`, of commit 9905946. rect_cell and mirror_bank are drawn and simulated as extracted (capacitance only) inside the full top level, and the ccii, trim_dac, bias_dist and res_array as schematics with estimated wire loads, so the sign-off labels each row "schematic" and its runs name rect_cell and mirror_bank as extracted. The locked corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C), and the worst corner is named. doc/results.md has every corner of the same run, doc/long_runs.md the long mismatch runs and the crossings, and signoff/pending lists what is not met.

| Row | Limit | Result | Worst corner | Netlist | Bench |
|---|---|---|---|---|---|
| Full-wave DC error, 100 mV peak, 1 MHz, against 63.7 mV | +/-4 % | -0.80 % | ff_hot | schematic with rect_cell and mirror_bank extracted | fw_dc |
| Worst half-cycle average of hwp, hwn and fw against ideal rectification | 10 % | 1.94 % | ss_hot | schematic with rect_cell and mirror_bank extracted | fw_dc |
| Lobe asymmetry, each sample trimmed, mean +/- 3 sigma of 30 samples | +/-2 % | -1.41 % | tt | schematic with rect_cell and mirror_bank extracted | lobes |
| Full-wave offset at zero input, typical code held | +/-2 mV | 0.30 mV | ff_hot | schematic with rect_cell and mirror_bank extracted | offset |
| Incremental full-wave output, 10 mV peak, 1 MHz | 5.41 to 7.33 mV | 5.91 mV | ff_hot | schematic with rect_cell and mirror_bank extracted | fw_small |
| Wake-up from power-down, +100 mV DC | 2 us | 1.54 us | ss_cold | schematic with rect_cell and mirror_bank extracted | wakeup |
| Supply current at zero input (tt only) | 0.9 mA | 0.55 mA | tt | schematic with rect_cell and mirror_bank extracted | supply |
| Power-down supply current (ff_hot only) | 2 uA | 0.29 uA | ff_hot | schematic with rect_cell and mirror_bank extracted | powerdown |
| Worst phase margin of the ccii and vrect loops, X currents 0 and +/-100 uA | 45 deg | 49.6 deg | ss_cold | schematic with rect_cell and mirror_bank extracted | stability |
| Full-wave output at 5 MHz against 200 kHz (stretch) | +/-1 dB | -0.23 dB | ss_hot | schematic with rect_cell and mirror_bank extracted | fw_flat |
| Model against transistors, full-wave DC, 100 mV peak, 1 MHz (tt only) | +/-2 % | 0.34 % | tt | model, against the transistors of the same corner | model |
| Output noise, 10 Hz to 1 kHz, estimate from .noise at each conducting polarity (stretch) | 50 uVrms | 15.0 uVrms | ff_hot | model | model |

The model bench runs in the whole sign-off at every corner. At ss_cold, ss_hot and ff_hot the model lies 0.24 %, 0.41 % and 0.60 % from the transistors. The bench simulates five block decks (benches/model/) at the corner through the sign-off's own header and netlist, fits the model of sansdiode/model.py to them, and runs the macro's fw_dc deck beside it. The datasheet, Model, gives its equations and its figures at every corner.

The project adds rows of its own, all from the same sign-off:

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| Lobe asymmetry at +/-100 mV without mismatch, typical code | +/-1 % | -0.32 % | ss_hot | headroom |
| Least abs(Vds) - abs(Vdsat) over the signal path, +/-100 mV and zero input | 0.05 V min | 0.053 V (MNZ) | ff_hot | headroom |
| Least abs(Vds) - abs(Vdsat) over every current-carrying device of the ccii and bias_dist | 0.05 V min | 0.053 V (MNZ) | ff_hot | saturation |
| Drain of MD2 and MD4 above 4 kT/q | 0 V min | 0.041 V | ff_hot | headroom |
| Idle current of MD1 in the macro | 0.03 to 0.3 uA | 0.052 to 0.123 uA | ss_cold, ff_hot | headroom |
| Idle current of MD3 in the macro | 0.03 to 0.3 uA | 0.047 to 0.199 uA | ss_cold, ff_hot | headroom |
| Lobe asymmetry with the 27 C code held, 30 samples | +/-2 % | -1.92 % | ss_cold | lobes |
| Trimmed full-wave offset with the 27 C code held, 30 samples | +/-2 mV | 1.41 mV | ss_cold | lobes |
| Full-wave offset at code 00000, 30 samples (stretch) | reported | -2.03 to 5.11 mV | tt | lobes |
| Worst output against vcmo in power-down | 0.1 mV | 0.0011 mV | ff_hot | powerdown |
| X current in power-down | +/-0.1 uA | -0.0016 uA | ff_hot | powerdown |
| X quiescent current at zero input | 12 to 150 uA | 46.9 to 93.2 uA | ss_cold, ff_hot | supply |

The typical trim code is 00000, so the locked offset_untrimmed row repeats the trimmed figure; the stretch row above gives the offset of each sample at code 00000 instead. Each drawn cell also has its own sign-off: rect_cell and mirror_bank pass DRC, LVS and their block rows (D at the negative peak 0.477 V against 0.45 V at ss_hot, and the bank's lobe balance 0.033 % against 1 % at ff_hot), and both give SIGNOFF PASS. The rectifier's sign-off meets every row that it judges. signoff/pending also lists the trim range, two devices at crossings outside the locked corners and the drawing scripts of design review R18, which the sign-off does not judge.

![Input and outputs over the last three cycles](doc/fw_dc_tt.png)

The figure shows the input and the three outputs, each against its reference, over the last three cycles of the fw_dc bench at tt (`make typical`, schematic with rect_cell and mirror_bank extracted, commit ce330e0). Note the residual of hwn during the positive lobe, a few millivolts with a spike at each crossing. The trim search reads each half-wave output's pedestal in its blocked half at DC and removes it from its balance.

## Setting up and running

The macro has no synthesised logic. The trim pins and power-down are static levels, and the only gates are the few inverters and series switches inside trim_dac and bias_dist, drawn at transistor level, so the project has no logic bench and no OpenROAD flow.

The project needs the SKY130 kit under PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout and `signoff`, the project's sign-off tool, all of which come with the machine. `signoff` judges every figure against the locked limits in signoff/rectifier.limits.toml, and checks DRC and LVS of the drawn cells. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which is the one list of what is not met.

Run the rectifier at typical and plot its waveforms to doc/fw_dc_tt.png:

    make typical

Run exactly what CI runs (netlists from the schematics, the layouts, the Python tests and the whole sign-off of every configuration in signoff/):

    make test

Both commands install the Python packages of requirements.txt first. Two planted circuit faults must fail their rows in the whole sign-off: the rectifier cell's s and n3 ports swapped at its instance (tests/faults/swapped_cell_ports.patch, function_typical), and the NMOS Z copy MNZ drawn 95 um wide instead of the 100 um of MNX (tests/faults/short_z_copy.patch, lobe_balance_corners), a slip that moves the model's alpha_n and the lobe balance that it predicts. Other targets are listed below.

| Target | What it does |
|---|---|
| `make netlist` | netlists every schematic in xschem/ into build/netlist/ |
| `make layout` | draws rect_cell and mirror_bank with Magic into build/layout/ |
| `make layout-png` | redraws doc/rect_cell_layout.png and doc/mirror_bank_layout.png (set PYTHON_EXE to a Python with the klayout module) |
| `make sim BENCH=fw_dc CORNER=tt` | runs one bench at one corner through `signoff sim` |
| `make block BLOCK=rect_cell CORNER=tt` | runs one block testbench at one corner |
| `make lobes-long CORNER=tt SAMPLES=300` | runs the lobes bench over many mismatch samples at one corner, outside CI, and writes its summary and code histogram to build/ (doc/long_runs.md records each run) |
| `make lobes-route ROUTE_SAMPLES=30` | runs the lobes bench at tt with the vcmo route at 1 and at 10 ohm over the same seeds and writes the move of each sample to build/lobes_route_tt.md |
| `make supply-dc` | simulates the supply and reference currents with the input held at 0, +/-100 and +/-300 mV at tt, ss_cold and ff_hot (SUPPLY_DC_CORNERS) and writes build/supply_dc.md |
| `make sequencing` | ramps vdd under references already at 0.9 V at tt, ss_cold and ff_hot (SEQUENCING_CORNERS), writes build/sequencing.md and plots doc/power_sequencing_tt.png |
| `make trim-steps` | runs the trim_dac testbench at each locked corner (TRIM_CORNERS) and writes the step and full scale to build/trim_steps.md |
| `make crossings` | runs every block testbench and the short macro benches once at the crossings of the ranges outside the locked corners (benches/crossings/corners.toml) |
| `make dc-transfer CORNER=tt` | sweeps the input 120 mV either side of vcm and plots the three outputs to doc/dc_transfer_CORNER.png, outside CI |
| `make pins CORNER=tt` | simulates the current of every pin at zero input, at 100 mV and 1 MHz and in power-down, and writes build/pins_CORNER.md, outside CI |
| `make pins-table` | puts the pin currents of the corners that `make pins` has run (PINS_CORNERS, tt ss_cold ff_hot by default) side by side in build/pins_corners.md |
| `make lobes-histogram CORNER=tt SAMPLES=300` | draws the lobe asymmetry of the last `make lobes-long` run to doc/lobe_asymmetry_CORNER_SAMPLES.png |
| `make model-amplitude`, `make model-frequency`, `make model-temperature` | run the model against amplitude (1 to 100 mV peak), frequency (10 kHz to 10 MHz) and temperature (-40 to 125 C, full-wave offset), each with a few transistor points, outside CI, into build/model/ (doc/long_runs.md records each run) |
| `make model-runs` | runs all three and draws doc/fw_vs_amplitude.png, doc/fw_vs_frequency.png and doc/offset_vs_temperature.png |
| `make trim-code` | reruns the trim search at tt without mismatch and rewrites top/trim_code.sp |
| `make results` | writes doc/results.md from the last whole sign-off |

## Pins

| Pin | Direction | Function | Bench drive or load |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | corner supply |
| vin | input | signal, 0.9 V common mode, up to 100 mV peak | source through 1 kohm |
| vcm | input | input reference, return of R_in, carries the X current (up to 100 uA) | 0.9 V through 1 ohm |
| vcmo | input | output reference and power-down level of every output; read every output against this pin | 0.9 V through its own 1 ohm |
| ibias | input | bias current, 10 uA into the macro | current source with 10 Mohm in parallel |
| pd | input | power-down, active high | 1.8 V CMOS level, 10 ns edges, through 1 kohm |
| trim[4:0] | input | trim[4] is the sign (0 sources current into D), trim[3:0] the magnitude in steps of about 0.34 uA at tt (full scale 5.1 uA); the step follows R_in, so it is about 0.35 mV at the input at every corner | static levels through 1 kohm |
| hwp | output | vcmo + max(vin - vcm, 0) | 2 pF |
| hwn | output | vcmo + min(vin - vcm, 0) | 2 pF |
| fw | output | vcmo + abs(vin - vcm) | 2 pF |

The three output returns carry the output currents, all in the positive lobe, so take the reference of the following filter and ADC at the vcmo pin. A shared return impedance Z adds 2Z/R_o (0.2 % an ohm) of lobe asymmetry.

## Trim

A part is trimmed once, at 27 C and 1.8 V, and keeps its code over temperature and supply. The trim search first reads the pedestal that each half-wave output leaves in its blocked half (hwp at vcm - 5 mV, hwn at vcm + 5 mV). It then bisects on the sign of hwp + hwn - 2 vcmo less both pedestals at zero input, and takes the closer of the two codes on either side of the zero. The lobes bench logs five balances a sample for this search, where a sweep would take 31. The DAC's unit current is a threshold difference across res_high_po units drawn like R_in, so the correction follows the offset that it cancels as R_in moves over corners.

The typical code is committed in top/trim_code.sp, with its generator `make trim-code`, and every bench reads it. The lobes bench trims each mismatch sample at 27 C and 1.8 V on its own process, holds the code, and measures at the corner in the same ngspice session.

## Drawn cells

rect_cell and mirror_bank are drawn by short Magic Tcl scripts in layout/. layout/common.tcl places the kit's own devices, MOSFETs and res_high_po, with the kit's device generators, in rows with dummies at both ends and a guard ring around each matched group, and labels every net on metal in the top cell. Each cell's script holds only its device table and its placement: MD1 with MD2 and MD3 with MD4 common-centroid, each mirror group of the bank interdigitated or common-centroid, with its cascodes in the rows beside it. `make layout` writes build/layout/, which is never committed.

![rect_cell](doc/rect_cell_layout.png)

![mirror_bank](doc/mirror_bank_layout.png)

The pictures come from `make layout-png` (scripts/layout_png.py). Each cell has a configuration of kind analog (signoff/rect_cell.toml, signoff/mirror_bank.toml) with DRC, LVS and capacitance extraction at the locked corners and one row on the block alone. A planted layout fault, a dummy left with its gate floating (tests/faults/floating_dummy_gate.patch), must fail rect_cell's LVS. The rectifier's configuration names both layouts, so every macro bench simulates their extracted netlists inside the full top level and fails if either layout is missing. top/wire_loads.sp keeps an estimate only on the nets that reach a block still drawn as a schematic.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one xschem schematic a leaf cell: ccii, rect_cell, mirror_bank, trim_dac, bias_dist, res_array |
| top/ | the hand-written top level, the estimated wire loads and the typical trim code |
| layout/ | the Magic Tcl scripts of rect_cell and mirror_bank and their shared placement procedures |
| benches/ | ngspice decks of the sign-off rows, the macro's bench fixture, benches/blocks/ with one block testbench a cell, benches/model/ with the model's block decks and long runs, benches/crossings/ with the crossing corners, and benches/datasheet/ with the datasheet runs |
| sansdiode/ | the Python measurement code (raw file reader, cycle averages, settling time, lobe figure, bench post-processing), the trim search and lobes bench, and the model with its bench and long runs |
| scripts/ | the results and datasheet tables, the pin current table, the plots and the layout pictures |
| tests/ | pytest tests of the measurement code, the model and the scripts, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the results table, the long runs, the layout pictures and one note for each design failure met |

## Block testbenches

Each block has its own testbench in benches/blocks/, listed in benches/blocks/blocks.toml. The whole sign-off of the rectifier does not run them, because no row names them. Run one at one corner with `make block BLOCK=ccii CORNER=ss_hot`. The testbenches of rect_cell and mirror_bank also run on the extracted cells in their own analog configurations. The model's five block decks are listed in benches/model/blocks.toml, and each runs alone with `signoff sim benches/model/blocks.toml model_ccii --corner tt` (model_res_array, model_trim_dac, model_mirror_bank and model_rect_cell likewise).

## Verification not yet done

Every row is met at every locked corner. signoff/pending lists what is not: the trim DAC's full scale covers 2.8 sigma of the untrimmed offset current instead of 4 sigma (design review R12), at two crossings outside the locked corners one device keeps slightly less than 50 mV of saturation margin (MPZC at ss_hot with low passives, 47.6 mV, and the ccii's MP6 at ff_hot with high passives, 48.4 mV). CI prints the list.

The ccii, trim_dac, bias_dist and res_array are not drawn yet, so every macro figure is of their schematics with estimated wire loads. The 300-sample lobes run at tt was not repeated on the present design (doc/long_runs.md says which design each long run simulated). rect_cell and mirror_bank are still drawn by layout/common.tcl, which plans rows and routes their nets (design review R18), and signoff/pending lists it.
