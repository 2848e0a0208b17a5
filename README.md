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

## Results

Every figure below comes from the whole sign-off, `signoff run signoff/rectifier.toml`, on the schematics (no block is drawn yet), at the locked corners tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C). The worst corner is named. doc/results.md has every corner of the same run, and signoff/pending lists what is not met.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| Full-wave DC error, 100 mV peak, 1 MHz, against 63.7 mV | +/-4 % | -0.52 % | ss_cold | fw_dc |
| Worst half-cycle average of hwp, hwn and fw against ideal rectification | 10 % | 2.68 % | ff_hot | fw_dc |
| Lobe asymmetry, each sample trimmed, mean +/- 3 sigma of 30 samples | +/-2 % | 1.70 % | tt | lobes |
| Full-wave offset at zero input, typical code held | +/-2 mV | 1.05 mV | ff_hot | offset |
| Incremental full-wave output, 10 mV peak, 1 MHz | 5.41 to 7.33 mV | 5.62 mV | ff_hot | fw_small |
| Wake-up from power-down, +100 mV DC | 2 us | 1.02 us | ss_cold | wakeup |
| Supply current at zero input (tt only) | 0.9 mA | 0.43 mA | tt | supply |
| Power-down supply current (ff_hot only) | 2 uA | 0.14 uA | ff_hot | powerdown |
| ccii phase margin at X currents 0 and +/-100 uA | 45 deg | 50.4 deg | ss_cold | stability |
| Full-wave output at 5 MHz against 200 kHz (stretch) | +/-1 dB | -0.16 dB | ss_hot | fw_flat |
| Model against transistors, full-wave DC | +/-2 % | not built | | model |
| Output noise, 10 Hz to 1 kHz, model estimate (stretch) | 50 uVrms | not built | | model |

The typical trim code is 00000, so the offset before trim equals the trimmed figure. The project adds two rows of its own on the headroom bench: the least drain voltage of a Z copy device at its conducting peak (at least 0.1 V, worst 0.104 V at ss_hot) and the lobe asymmetry at every corner without mismatch (within +/-1 %, worst 0.84 % at ff_hot).

![Input and outputs over the last three cycles](doc/fw_dc_tt.png)

The figure shows the input and the three outputs, each against its reference, over the last three cycles of the fw_dc bench at tt on the schematics (`make typical`). Note the small negative pedestal of hwn during the positive lobe, the CM3 and CM4 copies' residual, which the trim search removes from its balance.

## Setting up and running

The project needs the SKY130 kit under PDK_ROOT, ngspice, xschem and `signoff`, the project's sign-off tool, all of which come with the machine. `signoff` judges every figure against the locked limits in signoff/rectifier.limits.toml. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Run the rectifier at typical and plot its waveforms to doc/fw_dc_tt.png:

    make typical

Run exactly what CI runs (netlists from the schematics, the Python tests and the whole sign-off):

    make test

Both commands install the Python packages of requirements.txt first. Other targets are listed below.

| Target | What it does |
|---|---|
| `make netlist` | netlists every schematic in xschem/ into build/netlist/ |
| `make sim BENCH=fw_dc CORNER=tt` | runs one bench at one corner through `signoff sim` |
| `make block BLOCK=rect_cell CORNER=tt` | runs one block testbench at one corner |
| `make lobes-long` | runs the lobes bench over 300 mismatch samples at tt, outside CI (doc/long_runs.md records the result) |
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
| trim[4:0] | input | trim[4] is the sign (0 sources current into D), trim[3:0] the magnitude in 1/3 uA steps (full scale 5 uA) | static levels through 1 kohm |
| hwp | output | vcmo + max(vin - vcm, 0) | 2 pF |
| hwn | output | vcmo + min(vin - vcm, 0) | 2 pF |
| fw | output | vcmo + abs(vin - vcm) | 2 pF |

The three output returns carry the output currents, all in the positive lobe, so take the reference of the following filter and ADC at the vcmo pin. A shared return impedance Z adds 2Z/R_o (0.2 % an ohm) of lobe asymmetry.

## Trim

The typical trim code is committed in top/trim_code.sp and every bench reads it. The trim search first reads the pedestal that each half-wave output leaves in its blocked half (hwp at vcm - 5 mV, hwn at vcm + 5 mV), then picks, of the 31 codes, the one that brings hwp + hwn - 2 vcmo less both pedestals closest to zero at zero input. The lobes bench runs the same search on every mismatch sample.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one xschem schematic a leaf cell: ccii, rect_cell, mirror_bank, trim_dac, bias_dist, res_array |
| top/ | the hand-written top level, the estimated wire loads and the typical trim code |
| benches/ | ngspice decks of the sign-off rows, the macro's bench fixture, and benches/blocks/ with one block testbench a cell |
| sansdiode/ | the Python measurement code: raw file reader, cycle averages, settling time, lobe figure, trim search, bench post-processing |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the results table and one note for each design failure met |

## Block testbenches

Each block has its own testbench in benches/blocks/, listed in benches/blocks/blocks.toml. The whole sign-off does not run them, because no row names them. Run one at one corner with `make block BLOCK=ccii CORNER=ss_hot`.

## Verification not yet done

The rectifier cell and mirror bank are not drawn yet, so no figure comes from an extracted layout, and the Python model of the rectifier and its rows are not built. signoff/pending lists these and every missed row with its figure.
