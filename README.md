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

Every figure below comes from the whole sign-off, `signoff run signoff/rectifier.toml`, with rect_cell and mirror_bank drawn and simulated as extracted (capacitance only) inside the full top level, and the ccii, trim_dac, bias_dist and res_array as schematics with estimated wire loads. The locked corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C), and the worst corner is named. doc/results.md has every corner of the same run, doc/long_runs.md the long mismatch runs and the crossings, and signoff/pending lists what is not met.

| Row | Limit | Result | Worst corner | Netlist | Bench |
|---|---|---|---|---|---|
| Full-wave DC error, 100 mV peak, 1 MHz, against 63.7 mV | +/-4 % | -0.60 % | ss_hot | extracted core | fw_dc |
| Worst half-cycle average of hwp, hwn and fw against ideal rectification | 10 % | 1.62 % | ss_hot | extracted core | fw_dc |
| Lobe asymmetry, each sample trimmed, mean +/- 3 sigma of 30 samples | +/-2 % | -1.80 % | tt | extracted core | lobes |
| Full-wave offset at zero input, typical code held | +/-2 mV | 1.01 mV | ff_hot | extracted core | offset |
| Incremental full-wave output, 10 mV peak, 1 MHz | 5.41 to 7.33 mV | 5.74 mV | ff_hot | extracted core | fw_small |
| Wake-up from power-down, +100 mV DC | 2 us | 1.09 us | ss_cold | extracted core | wakeup |
| Supply current at zero input (tt only) | 0.9 mA | 0.47 mA | tt | extracted core | supply |
| Power-down supply current (ff_hot only) | 2 uA | 0.36 uA | ff_hot | extracted core | powerdown |
| Worst phase margin of the ccii and vrect loops, X currents 0 and +/-100 uA | 45 deg | 48.3 deg | ss_cold | extracted core | stability |
| Full-wave output at 5 MHz against 200 kHz (stretch) | +/-1 dB | -0.18 dB | ss_hot | extracted core | fw_flat |
| Model against transistors, full-wave DC, 100 mV peak, 1 MHz (tt only) | +/-2 % | 0.31 % | tt | model, against the extracted core | model |
| Output noise, 10 Hz to 1 kHz, estimate from .noise at each conducting polarity (stretch) | 50 uVrms | 13.2 uVrms | ss_hot | model | model |

The two model rows were taken from the model bench run one corner at a time (`signoff sim signoff/rectifier.toml model --corner C`), which the whole sign-off runs too. At ss_cold, ss_hot and ff_hot the model lies 0.20 %, 0.41 % and 0.55 % from the transistors. The model bench simulates five block decks (benches/model/) at the corner through the sign-off's own header and netlist, fits the model of sansdiode/model.py to them, and runs the macro's fw_dc deck beside it. The datasheet, Model, gives its equations and its figures at every corner.

The project adds rows of its own, all from the whole sign-off:

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| Lobe asymmetry at +/-100 mV without mismatch, typical code | +/-1 % | 0.63 % | ff_hot | headroom |
| Least abs(Vds) - abs(Vdsat) over the signal path, +/-100 mV and zero input | 0.05 V min | -0.091 V, missed (CM1) | ff_hot | headroom |
| Drain of MD2 and MD4 above 4 kT/q | 0 V min | 0.039 V | ff_hot | headroom |
| Idle current of MD1 in the macro | 0.03 to 0.3 uA | 0.044 uA | ss_cold | headroom |
| Idle current of MD3 in the macro | 0.03 to 0.3 uA | 0.369 uA, missed | ff_hot | headroom |
| Lobe asymmetry with the 27 C code held, 30 samples | +/-2 % | -2.35 %, missed | ss_cold | lobes |
| Trimmed full-wave offset with the 27 C code held, 30 samples | +/-2 mV | 2.02 mV, missed | ss_cold | lobes |
| Full-wave offset at code 00000, 30 samples (stretch) | reported | -2.42 to 5.70 mV | tt | lobes |
| Worst output against vcmo in power-down | 0.1 mV | 0.0011 mV | ff_hot | powerdown |
| X current in power-down | +/-0.1 uA | -0.0017 uA | ff_hot | powerdown |
| X quiescent current at zero input | 12 to 150 uA | 24.6 to 105.5 uA | ss_cold, ff_hot | supply |

The typical trim code is 00000, so the locked offset_untrimmed row repeats the trimmed figure; the stretch row above gives the offset of each sample at code 00000 instead. Each drawn cell also has its own sign-off: rect_cell and mirror_bank pass DRC, LVS and their block rows (D at the negative peak 0.487 V against 0.45 V at ss_hot, and the bank's lobe balance 0.18 % against 1 % at ff_hot), and both give SIGNOFF PASS.

![Input and outputs over the last three cycles](doc/fw_dc_tt.png)

The figure shows the input and the three outputs, each against its reference, over the last three cycles of the fw_dc bench at tt with the extracted core (`make typical`). Note the small negative pedestal of hwn during the positive lobe, the CM3 and CM4 copies' residual, which the trim search removes from its balance.

## Setting up and running

The macro has no synthesised logic. The trim pins and power-down are static levels, and the only gates are the few inverters and series switches inside trim_dac and bias_dist, drawn at transistor level, so the project has no logic bench and no OpenROAD flow.

The project needs the SKY130 kit under PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout and `signoff`, the project's sign-off tool, all of which come with the machine. `signoff` judges every figure against the locked limits in signoff/rectifier.limits.toml, and checks DRC and LVS of the drawn cells. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which is the one list of what is not met.

Run the rectifier at typical and plot its waveforms to doc/fw_dc_tt.png:

    make typical

Run exactly what CI runs (netlists from the schematics, the layouts, the Python tests and the whole sign-off of every configuration in signoff/):

    make test

Both commands install the Python packages of requirements.txt first. Two planted circuit faults must fail their rows in the whole sign-off: the rectifier cell's s and n3 ports swapped at its instance (tests/faults/swapped_cell_ports.patch, function_typical), and the NMOS Z copy drawn 190 um wide instead of 200 um (tests/faults/short_z_copy.patch, lobe_balance_corners), a slip that moves the model's alpha_n and the lobe balance that it predicts. Other targets are listed below.

| Target | What it does |
|---|---|
| `make netlist` | netlists every schematic in xschem/ into build/netlist/ |
| `make layout` | draws rect_cell and mirror_bank with Magic into build/layout/ |
| `make layout-png` | redraws doc/rect_cell_layout.png and doc/mirror_bank_layout.png (set PYTHON_EXE to a Python with the klayout module) |
| `make sim BENCH=fw_dc CORNER=tt` | runs one bench at one corner through `signoff sim` |
| `make block BLOCK=rect_cell CORNER=tt` | runs one block testbench at one corner |
| `make lobes-long CORNER=tt SAMPLES=300` | runs the lobes bench over many mismatch samples at one corner, outside CI, and writes its summary and code histogram to build/ (doc/long_runs.md records each run) |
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

Four of the project's own rows miss at some corners (the signal path's saturation margin when hot, the held-code lobe asymmetry and trimmed full-wave offset at the slow and hot corners, and MD3's idle current at ff_hot), and the trim range, CM1's drawn pole and the trim DAC's power-down path fall short of the architecture. The lobes run with the vcmo route raised to 10 ohm (design review R4) is not built. signoff/pending lists each with its best figure and reason, and CI prints it.
