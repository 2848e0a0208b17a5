# sansdiode rectifier datasheet

The sansdiode rectifier is a SKY130 analog hard macro that rectifies a carrier of up to 100 mV peak around a 0.9 V common mode with no diode in the signal path. A class-AB CCII converts the input voltage into a current through R_in (1 kohm). The translinear cell MD1 to MD4 splits that current by polarity at node D, and a cascoded mirror bank sends each polarity to the outputs, where three resistors R_o (1 kohm each, matched to R_in) turn the currents back into voltages against the vcmo pin. The macro gives a positive half-wave output (hwp), a negative half-wave output (hwn) and a full-wave output (fw). A 5-bit trim DAC cancels the input offset at D, and a bias block derives every current from the 10 uA that you supply at ibias. The macro runs from 1.71 to 1.89 V over -40 to 125 C and is meant for the pickup channel of an eddy-current proximity sensor.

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

Every figure in this datasheet names the run that made it: the bench, the corner, the netlist and the commit. The netlist is given as the run labelled it, followed by the cells that its cells.spice holds as extracted. In every transistor run so far rect_cell and mirror_bank were extracted from their layouts (capacitance only), and the ccii, trim_dac, bias_dist and res_array were schematics with estimated wire loads. Such a run is labelled "schematic" as long as any cell has no layout, so you will read "schematic with rect_cell and mirror_bank extracted". The circuits (xschem/, layout/ and top/) are the same from commit 9dca371 to every run named here. The locked corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C).

## Pins

| Pin | Direction | Function | Verified drive or load |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | corner supply |
| vin | input | signal, 0.9 V common mode, up to 100 mV peak | source through 1 kohm |
| vcm | input | input reference and return of R_in, carries the X current | 0.9 V through 1 ohm |
| vcmo | input | output reference, star point of the three R_o returns and power-down level of every output | 0.9 V through its own 1 ohm |
| ibias | input | bias current, 10 uA into the macro | current source with 10 Mohm in parallel |
| pd | input | power-down, active high | 1.8 V CMOS level, 10 ns edges, through 1 kohm |
| trim[4:0] | input | trim code, trim[4] the sign (0 sources current into D), trim[3:0] the magnitude | static levels through 1 kohm |
| hwp | output | vcmo + max(vin - vcm, 0) | 2 pF |
| hwn | output | vcmo + min(vin - vcm, 0) | 2 pF |
| fw | output | vcmo + abs(vin - vcm) | 2 pF |

Every output is defined against the vcmo pin, not against ground or vcm.

### Pin currents

The current of each pin was simulated by `make pins` (benches/datasheet/pins.sp), which places a 0 V sense between the bench and every pin. Zero input and power-down are averaged over the last 2 us of a 10 us run, and power-down starts with pd high. The 100 mV, 1 MHz figures are the average and the instantaneous value of largest magnitude, with its sign, over the last four whole cycles.

Pin currents at tt, positive into the pin, from `make pins CORNER=tt` (pins bench, tt, schematic with rect_cell and mirror_bank extracted, commit 5cebdea).

| Pin | Zero input (uA) | 100 mV, 1 MHz, average (uA) | 100 mV, 1 MHz, peak (uA) | Power-down (uA) |
|---|---|---|---|---|
| vdd | 471.7 | 777.7 | 1184 | 0.004883 |
| vss | -481.4 | -726.3 | -903.1 | -10.18 |
| vin | < 0.001 | < 0.001 | -0.06154 | < 0.001 |
| vcm | -0.0598 | -0.05488 | -97.04 | < 0.001 |
| vcmo | -0.2546 | -61.41 | -193.5 | < 0.001 |
| ibias | 10.1 | 10.1 | 10.1 | 10.18 |
| pd | < 0.001 | < 0.001 | 0.001732 | < 0.001 |
| trim0 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim1 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim2 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim3 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim4 | < 0.001 | < 0.001 | -0.05495 | < 0.001 |
| fw | < 0.001 | < 0.001 | -3.075 | < 0.001 |
| hwp | < 0.001 | < 0.001 | -2.933 | < 0.001 |
| hwn | < 0.001 | < 0.001 | 3.264 | < 0.001 |

The trim, pd and vin pins draw only gate leakage and capacitive current. The output pins carry only the current of their 2 pF loads, because the signal current of each output returns through its R_o to vcmo. The same bench was run at ss_cold and ff_hot, one corner a run, and `make pins-table` sets the pins that carry current side by side.

Pin currents in uA at tt, ss_cold, ff_hot, on the pins that carry 0.001 uA or more, from `make pins CORNER=ss_cold` and `make pins CORNER=ff_hot` on commit 288fe14 beside the tt run on commit 5cebdea, and `make pins-table` (pins bench, schematic with rect_cell and mirror_bank extracted). The two commits hold the same circuits and the same pins bench.

| Pin | State | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vdd | Zero input | 471.7 | 411.9 | 592.8 |
| vdd | 100 mV, 1 MHz, average | 777.7 | 701.7 | 914 |
| vdd | 100 mV, 1 MHz, peak | 1184 | 1089 | 1336 |
| vdd | Power-down | 0.004883 | 0.03167 | 0.2709 |
| vss | Zero input | -481.4 | -421.9 | -602 |
| vss | 100 mV, 1 MHz, average | -726.3 | -656.3 | -856.1 |
| vss | 100 mV, 1 MHz, peak | -903.1 | -835.9 | -1025 |
| vss | Power-down | -10.18 | -10.2 | -10.46 |
| vin | 100 mV, 1 MHz, peak | -0.06154 | -0.0657 | -0.05748 |
| vcm | Zero input | -0.0598 | 0.01066 | -0.2118 |
| vcm | 100 mV, 1 MHz, average | -0.05488 | 0.01517 | -0.2045 |
| vcm | 100 mV, 1 MHz, peak | -97.04 | -87.95 | -107.2 |
| vcm | Power-down | < 0.001 | < 0.001 | 0.001649 |
| vcmo | Zero input | -0.2546 | -0.06909 | -0.6844 |
| vcmo | 100 mV, 1 MHz, average | -61.41 | -55.53 | -67.85 |
| vcmo | 100 mV, 1 MHz, peak | -193.5 | -175.4 | -213.6 |
| vcmo | Power-down | < 0.001 | < 0.001 | 0.003494 |
| ibias | Zero input | 10.1 | 10.09 | 10.11 |
| ibias | 100 mV, 1 MHz, average | 10.1 | 10.09 | 10.11 |
| ibias | 100 mV, 1 MHz, peak | 10.1 | 10.09 | 10.11 |
| ibias | Power-down | 10.18 | 10.17 | 10.19 |
| pd | 100 mV, 1 MHz, peak | 0.001732 | 0.001483 | 0.002068 |
| trim4 | 100 mV, 1 MHz, peak | -0.05495 | -0.06094 | -0.06096 |
| fw | 100 mV, 1 MHz, peak | -3.075 | -3.589 | -2.019 |
| hwp | 100 mV, 1 MHz, peak | -2.933 | -3.082 | -2.764 |
| hwn | 100 mV, 1 MHz, peak | 3.264 | 3.83 | -1.751 |

### Supply current with a DC input

The supply current grows with the input, because the X current, its Z copy and each mirror that carries the signal are all drawn from vdd. Size your supply and both references for the largest input that you expect, not for the 100 mV rating. A positive input costs more than a negative one, because the X current and the fw and hwp output currents then come from vdd, while at a negative input the X current and the hwn output return to vss.

Supply and reference currents with the input held at vcm plus the offset shown, from `make supply-dc` (supply_dc bench, one corner a run, schematic with rect_cell and mirror_bank extracted, commit 5cebdea). Each figure is the average over the last 2 us of a 10 us run at the typical code, and the reference currents are positive into the pin.

| Input (mV) | vdd at tt (mA) | vdd at ss_cold (mA) | vdd at ff_hot (mA) | vcm at tt (uA) | vcmo at tt (uA) |
|---|---|---|---|---|---|
| 0 | 0.4717 | 0.4119 | 0.5928 | -0.0598 | -0.2546 |
| +100 | 1.194 | 1.095 | 1.348 | -96.97 | -193.4 |
| +300 | 2.722 | 2.481 | 2.994 | -290.8 | -576.1 |
| -100 | 0.7159 | 0.6395 | 0.8589 | 96.85 | 0.09019 |
| -300 | 1.263 | 1.155 | 1.437 | 290.8 | 0.6463 |

At +300 mV, three times the rated peak, the outputs still follow the input (fw - vcmo 297.9 mV at tt), and your vcmo reference must sink 0.58 mA at tt and 0.63 mA at ff_hot, and your vcm reference 0.29 mA and 0.32 mA. The vcm pin carries the X current in both directions. The vcmo pin carries the fw and hwp currents of a positive input, while at a negative input the hwn current that it supplies and the fw current that returns to it cancel.

## Electrical characteristics

The table below was printed by `python3 scripts/datasheet_table.py build/signoff/rectifier/spec/values.csv build/model_corners/values.csv --run "whole sign-off, 9dca371" --model-run "model bench, fd3866a"`, which reads each row's netlist from the run folders beside values.csv. The transistor rows come from the whole sign-off, `signoff run signoff/rectifier.toml`, of the design of commit 9dca371, which is unchanged since in xschem/, layout/ and top/. The two model rows come from the model bench run one corner at a time on commit fd3866a (`signoff sim signoff/rectifier.toml model --corner C --out build/model_corners/C`, gathered by scripts/model_table.py). Min and Max are taken over the corners at which the row runs. The trim code is the typical code 00000 except in the mismatch rows, where each sample has its own.

| Parameter | Condition | Min | Typical (tt) | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `function_typical` | Worst half-cycle average of the three outputs against ideal rectification, 100 mV peak, 1 MHz, typical, tt only | 1.072 | 1.072 | 1.072 | 10 max | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `function` | Worst half-cycle average of the three outputs against ideal rectification, 100 mV peak, 1 MHz, every corner | 1.072 | 1.072 | 1.617 | 10 max | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `fw_dc_error` | Full-wave DC output at 100 mV peak, 1 MHz, against 63.7 mV, typical trim code, every corner | -0.6002 | -0.422 | 0.04069 | +/-4 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `lobe_asymmetry` | Full-wave lobe asymmetry from a DC sweep at +/-100 mV, each sample trimmed, mean +/- 3 sigma, tt only, 30 samples | -1.797 | -1.797 to 1.148 | 1.148 | +/-2 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `fw_offset` | Residual full-wave offset at zero input, typical trim code held, every corner | 0.1164 | 0.228 | 1.007 | +/-2 | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `offset_untrimmed` | Full-wave offset at zero input before trim (zero correction code), reported, every corner (stretch) | 0.1164 | 0.228 | 1.007 | reported | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `fw_incremental` | Full-wave DC output at 10 mV peak, 1 MHz, minus the zero-input output: 6.37 mV within 15%, every corner | 5.735 | 6.038 | 6.115 | 5.415 to 7.325 | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `wakeup` | Power-down release to every output within 1% of its settled value, +100 mV DC input, every corner | 0.7464 | 0.8171 | 1.094 | 2 max | us | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `supply_current` | Supply current at zero input, tt only | 0.4717 | 0.4717 | 0.4717 | 0.9 max | mA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `powerdown_current` | Supply current in power-down, bench sources excluded, ff_hot only | 0.3588 |  | 0.3588 | 2 max | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `loop_stability` | Worst phase margin of every feedback loop, at X currents of 0 and +/-100 uA, every corner | 48.3 | 52.57 | 56.5 | 45 min | deg | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `model_agreement` | Model against transistors, full-wave DC output at 100 mV peak, 1 MHz, tt only | 0.3052 | 0.3052 | 0.3052 | +/-2 | % | model | model bench, fd3866a |
| `fw_5mhz_flatness` | Full-wave DC output at 5 MHz against its 200 kHz value, 100 mV peak, extracted core, every corner (stretch) | -0.184 | -0.09556 | -0.01878 | +/-1 | dB | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `output_noise` | Full-wave output noise from 10 Hz to 1 kHz, model estimate from .noise at each conducting polarity, every corner (stretch) | 12.27 | 12.73 | 13.16 | 50 max | uVrms | model | model bench, fd3866a |
| `lobe_balance_corners` | Full-wave lobe asymmetry at +/-100 mV DC without mismatch, typical trim code, at every corner | -0.1342 | 0.08062 | 0.6345 | +/-1 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `powerdown_output_offset` | Worst of fw, hwp and hwn against vcmo in power-down with +100 mV held at the input. The 0.1 mV limit is 0.1 uA of leakage into one R_o, every corner | 0.000141 | 0.000236 | 0.001102 | 0.1 max | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `powerdown_x_current` | X current returned through vcm in power-down with +100 mV held at the input, leakage only, every corner | -0.001672 | -1.019e-05 | 1.099e-05 | +/-0.1 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `x_quiescent_current` | Quiescent current of the ccii's X output at zero input, from MPX in a transient. The design spans about 25 uA (ss_cold) to 107 uA (ff_hot), and the window leaves room either side so that a starved or runaway class-AB loop shows, every corner | 24.63 | 50.53 | 105.5 | 12 to 150 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `lobe_asymmetry_held` | Full-wave lobe asymmetry at +/-100 mV DC, code found at 27 C and 1.8 V and held at the corner, mean +/- 3 sigma, ss_cold, ss_hot and ff_hot, 30 samples | -2.349 |  | 2.024 | +/-2 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `fw_offset_trimmed` | Full-wave offset at zero input of each sample at its held code, mean +/- 3 sigma, every corner, 30 samples | -1.193 | -0.8141 to 1.606 | 2.018 | +/-2 | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `untrimmed_fw_offset` | Full-wave offset at zero input of each sample at code 00000, mean +/- 3 sigma, tt only, 30 samples (stretch) | -2.422 | -2.422 to 5.696 | 5.696 | reported | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `signal_path_saturation` | Least abs(Vds) - abs(Vdsat) over the Z copies, the conducting MD1 or MD3 and every mirror main and cascode, at +/-100 mV DC and zero input, every corner | -0.09118 | 0.07724 | 0.1067 | 0.05 min | V | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `loop_diode_drains` | Drain-source voltage of MD2 and MD4 less 4 kT/q, zero input, so that both stay saturated and the translinear loop sets the idle current, every corner | 0.03906 | 0.3069 | 0.4786 | 0 min | V | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `md1_idle_current` | Idle current of MD1 in the macro at zero input, typical trim code, every corner | 0.04379 | 0.05898 | 0.09729 | 0.03 to 0.3 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |
| `md3_idle_current` | Idle current of MD3 in the macro at zero input, typical trim code, every corner | 0.04954 | 0.1341 | 0.369 | 0.03 to 0.3 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9dca371 |

Mismatch rows, mean - 3 sigma to mean + 3 sigma at each corner:

- `lobe_asymmetry`: tt -1.797 to 1.148 %
- `lobe_asymmetry_held`: ss_cold -2.349 to 1.507, ss_hot -2.241 to 1.338, ff_hot -1.57 to 2.024 %
- `fw_offset_trimmed`: tt -0.8141 to 1.606, ss_cold -1.193 to 2.018, ss_hot -0.5974 to 1.821, ff_hot 0.1864 to 2.016 mV
- `untrimmed_fw_offset`: tt -2.422 to 5.696 mV

The Source column gives the netlist of each row's runs. The sign-off labelled every transistor row "schematic" in its values.csv, as it must while four cells have no layout, and its run folders held rect_cell and mirror_bank as extracted. The earlier script that printed this table wrote "extracted core" there whatever the label, so the column was corrected by hand to what the script now prints from the label and each bench's cells.spice. The table will be printed again from the next whole sign-off.

Because the typical code is 00000, `offset_untrimmed` repeats `fw_offset`, and `untrimmed_fw_offset` gives each sample's offset at code 00000 instead. Four of the project's own rows miss at some corners: the signal path's saturation margin at ss_hot and ff_hot (CM1 at both, worst its input cascode at rest, and at ss_hot also CM3's input cascode, which keeps 49.2 mV in `make sim BENCH=headroom CORNER=ss_hot` on commit 5cebdea), MD3's idle current at ff_hot, the held-code lobe asymmetry at ss_cold, ss_hot and ff_hot, and the trimmed full-wave offset at ss_cold and ff_hot. The pending list (signoff/pending) gives each with its reason.

## Trim

You trim each part once, at production test at 27 C and 1.8 V, and it keeps its code over temperature and supply. Take every reading as a DC voltage against vcmo, with the input held at the level that each step gives.

1. Set the code to 00000 and read the pedestal that each half-wave output leaves in its blocked half: hwp - vcmo at vin = vcm - 5 mV, and hwn - vcmo at vin = vcm + 5 mV.
2. At vin = vcm, the balance of a code is (hwp - vcmo) + (hwn - vcmo) less both pedestals. It rises with the correction.
3. Choose, of the 31 corrections from -15 to +15 LSB, the one whose balance is closest to zero. A bisection on the sign of the balance finds the zero crossing in five readings, and the closer of the two codes on either side of it is taken (sansdiode/trim.py).

The pedestals are subtracted because they are standing currents of the half-wave paths, not an input offset, and a balance read raw would trim them into D. The full-wave output's own pedestal, the standing current's ratio error through CM5, CM2, CM1 and CM6, cannot be trimmed from D and stays in the full-wave offset.

The code is sign and magnitude. With trim[4] at 0 the DAC sources current into D (a positive correction), with trim[4] at 1 it sinks, and trim[3:0] sets the magnitude in binary-weighted steps of about 0.34 uA at tt (5.1 uA full scale). The DAC's unit current is derived from a res_high_po unit drawn like R_in, so the step follows R_in and stays near 0.35 mV at the input at every corner. Code 00000 is no correction.

Trim step and full scale at each locked corner, from `make trim-steps` (trim_dac testbench with a 1 uA reference, one corner a run, schematic, commit 5cebdea). The step at the input is the step times R_in of the same corner.

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Step (1 LSB) | uA | 0.342 | 0.3146 | 0.2919 | 0.366 |
| Full scale, code 01111 | uA | 5.123 | 4.71 | 4.376 | 5.558 |
| Full scale, code 11111 | uA | -5.188 | -4.721 | -4.418 | -5.675 |
| R_in | ohm | 1031 | 1138 | 1231 | 932.5 |
| Step at the input | mV | 0.3524 | 0.3578 | 0.3593 | 0.3412 |
| Full scale at the input, code 01111 | mV | 5.28 | 5.358 | 5.387 | 5.183 |
| Full scale at the input, code 11111 | mV | -5.346 | -5.371 | -5.439 | -5.291 |

In the macro the DAC takes its reference from bias_dist, and the model bench reads a step of 0.342, 0.314, 0.292 and 0.371 uA at the same corners (Model, below).

| Correction | Code (trim[4:0]) |
|---|---|
| +15 LSB | 01111 |
| +1 LSB | 00001 |
| 0 | 00000 |
| -1 LSB | 10001 |
| -15 LSB | 11111 |

The typical code, which the search finds at tt without mismatch, is 00000. It is kept in top/trim_code.sp, is rewritten by `make trim-code`, and is the code of every bench that does not trim its own samples.

The lobes bench repeats the production trim for each mismatch sample at 27 C and 1.8 V and then measures at the corner with the code held (`lobe_asymmetry_held` and `fw_offset_trimmed` above). These rows miss at the cold and hot corners because each part's CCII offset drifts between 27 C and the corner, which a code held from 27 C cannot follow. The untrimmed input current at D has a sigma of about 1.7 uA (lobes bench, 300 samples at tt, schematic with rect_cell and mirror_bank extracted, on the design of commit 9dca371, in doc/long_runs.md), so the 5.1 uA full scale covers 2.9 sigma.

## Power-down and wake-up

When pd is high, the bias block shunts the ibias current to vss and pulls every bias line to its off rail, and the CCII clamps its output stage, so every mirror current is zero and each output sits at vcmo through its R_o. The current into ibias keeps flowing (about 10.2 uA in the pins run) and returns through vss, so count it in your system's power-down budget.

A part started in power-down draws 0.0049 uA from vdd at tt, 0.032 uA at ss_cold and 0.27 uA at ff_hot (the pins runs above). The locked `powerdown_current` row is read 23 to 25 us after pd rises from operation at +100 mV, while some internal nodes are still discharging, so it lies above the figure of a part started in power-down. `powerdown_output_offset` and `powerdown_x_current` give the outputs and the X current in the same run.

After pd falls, the macro settles within the `wakeup` time of the table above, measured from the 50 % point of pd's falling edge until every output stays within 1 mV of its settled value at +100 mV DC input. No block is self-biased, so this run, which starts from zero current, is also the start-up evidence.

## Application notes

### Output reference

Take the reference of the following filter and ADC at the vcmo pin, and drive vcmo at 0.9 V from a low impedance. The three R_o returns meet at the vcmo pin and together carry 2 max(i, 0), all of it in the positive lobe, so any impedance Z that they share with your reference adds 2Z/R_o of lobe asymmetry, which is 0.2 % an ohm. The route between the vcmo pin and your reference source does not count, as long as you read the outputs against the pin itself. Raised from 1 to 10 ohm, it moved the lobe asymmetry by at most 0.001 % in any of 30 trimmed samples (`make lobes-route`, lobes bench, tt, schematic with rect_cell and mirror_bank extracted, commit 0ffcc17, recorded in doc/long_runs.md). Your reference must sink the current that the vcmo pin sources, whose average and peak at 100 mV and 1 MHz are given under Pin currents. vcm carries the X current, up to about 100 uA peak, and must also be driven from a low impedance.

### Filtering the full-wave output

For a sine input of peak A, the full-wave output averages 2A/pi (63.7 mV at 100 mV) and carries ripple at twice the carrier, whose first harmonic is 4A/(3 pi) peak (42 mV at 100 mV). The output is a current into R_o, so each output looks to your filter like a source of resistance R_o (1 kohm) to vcmo, and a resistive load R_L to vcmo scales it by R_L/(R_L + R_o). Every figure here was simulated with 2 pF on each output and no other load.

Follow fw with a first-order or second-order low-pass whose corner lies well below the 2 MHz ripple, referred to vcmo, and let the ADC sample after it. A first-order corner at 20 kHz, for example, takes the 2 MHz ripple down by about 40 dB and a second-order one by about 80 dB.

### Power-up order

Bring vdd up before you drive vcm, vcmo or vin, or at the same time. If the references are at 0.9 V while vdd is still low, current flows from them through R_in and the three R_o into the macro and out of its vdd pin. At tt about 0.63 mA flows with vdd held at 0 V (0.21 mA from vcm and 0.43 mA from vcmo), and it falls below 1 uA once vdd passes about 0.46 V. At ff_hot it is 1.26 mA and lasts until vdd passes 0.58 V, and at ss_cold 0.30 mA until 0.32 V. If your references come up first, they must source this current and your vdd supply must accept it. The vin pin carries no current in this state. Once vdd is up, the macro settles to the supply current and full-wave offset of normal operation (0.474 mA and 0.23 mV at tt, 8 us after the ramp ends).

![Pin currents while vdd ramps up](power_sequencing_tt.png)

Pin currents against vdd as it ramps from 0 V to 1.8 V in 40 us, with vcm, vcmo and vin at 0.9 V from the start and the bias current ramping with vdd, from `make sequencing` (sequencing bench, tt, schematic with rect_cell and mirror_bank extracted, commit 288fe14). The same run at ss_cold and ff_hot gives the figures above. At ff_hot up to 10 uA flows out of vdd again while the bias starts near 0.8 V.

### Output common mode

Every output rests at vcmo, within its offset, at zero input and in power-down. hwp and fw rise to vcmo + 100 mV and hwn falls to vcmo - 100 mV at full input. The macro was verified with vcmo at 0.9 V only.

## Curves

![DC transfer of the three outputs](dc_transfer_tt.png)

DC transfer at tt from `make dc-transfer` (dc_transfer bench, tt, schematic with rect_cell and mirror_bank extracted, commit 288fe14).

![Input and outputs over the last three cycles](fw_dc_tt.png)

Waveforms at 100 mV peak and 1 MHz from `make typical` (fw_dc bench, tt, schematic with rect_cell and mirror_bank extracted, commit 288fe14).

![Full-wave output against amplitude](fw_vs_amplitude.png)

Full-wave average against the input's peak amplitude at 1 MHz, from `make model-amplitude` and `make model-plots` (model_amplitude bench, tt, model from the block runs with transistor points of the macro at 1, 3, 10, 30 and 100 mV, schematic with rect_cell and mirror_bank extracted, commit 288fe14). Below a few millivolts the output rises above 2A/pi because of the floor 2 Iq R_o and the crossover rounding, and at 10 mV the transistors sit 0.9 % below the model.

![Full-wave output against frequency](fw_vs_frequency.png)

Full-wave average at 100 mV peak against frequency, from `make model-frequency` and `make model-plots` (model_frequency bench, tt, model from the block runs with transistor points at 100 kHz, 1, 5 and 10 MHz, schematic with rect_cell and mirror_bank extracted, commit 2b3ea4a). The output falls with frequency because D takes a charge from each lobe at every change of polarity, and Rx turns inductive above 1 MHz. The model lies 0.31 % above the transistors from 100 kHz to 1 MHz, 0.69 % at 5 MHz and 1.17 % at 10 MHz.

![Trimmed full-wave offset against temperature](offset_vs_temperature.png)

Full-wave offset at zero input and the typical code against temperature, from `make model-temperature` and `make model-plots` (model_temperature bench, blocks and macro at tt process and 1.8 V, each at -40, -10, 27, 60, 90 and 125 C, schematic with rect_cell and mirror_bank extracted, commit 2b3ea4a). The model follows the transistors within 6 uV at every temperature, from 0.157 and 0.151 mV at -40 C to 0.626 and 0.631 mV at 125 C.

![Lobe asymmetry of 300 trimmed samples](lobe_asymmetry_tt_300.png)

Lobe asymmetry of 300 fixed-seed mismatch samples at tt, each trimmed at 27 C and 1.8 V, from `make lobes-long CORNER=tt SAMPLES=300` and `make lobes-histogram` (lobes bench, rect_cell and mirror_bank extracted, other cells schematic). Mean +/- 3 sigma is -1.81 to 1.73 % against the +/-2 % limit. The run was made on the design of commit 9dca371 and drawn at commit efb1751, and its commit was not kept. The circuits, the bench fixture and the lobes bench did not change between the two commits, and the 30 samples of the locked row gave the same figures again on commit 0ffcc17 (the route run in doc/long_runs.md), but the 300-sample run itself was not repeated.

![rect_cell layout](rect_cell_layout.png)

![mirror_bank layout](mirror_bank_layout.png)

The layouts of rect_cell and mirror_bank from `make layout-png` on commit 5a1cce7. The mirror_bank picture was redrawn there, because the one before it showed the bank before its CM2 mains were drawn standard-Vt.

## Model

sansdiode/model.py is a behavioural model of the macro for the records that are too long for transistor runs. Its parameters come from five block decks in benches/model/, which the model bench (`model` in signoff/rectifier.toml) simulates at the corner with rect_cell and mirror_bank extracted. The same bench runs the macro's fw_dc deck and compares the two on the full-wave DC output. You can use the model to predict the output at other amplitudes, frequencies and temperatures, but never in place of the transistor rows of the table above.

The model follows the signal in five steps.

1. The ccii gives i_x = beta (vin - vcm) / (R_in + Rx) at the carrier, with beta and Rx complex and read from the ccii's ac run at the carrier frequency.
2. The Z copies give i_z = iz0 + alpha_p i_x when X sources and iz0 + alpha_n i_x when it sinks, each ratio taken at 50 and 100 uA. The trim DAC adds its current at the chosen code, so the net current into D is i_d = i_z + i_dac, and the trim residual is iz0 + i_dac.
3. The translinear loop splits i_d into i_md3 - i_md1 = i_d + Iq3 - Iq1 with i_md1 i_md3 = Iq1 Iq3, which gives the floor at zero input and the crossover rounding. The charge that D swings through, C_D dV_D, is taken from each lobe at every change of polarity, which lowers each lobe's average by f C_D dV_D. C_D is the capacitance that the rectifier cell's own 1 MHz run of the lost charge stands for, with the Z and DAC outputs on D.
4. Each lobe reaches each output through the product of the mirrors that it crosses: fw = R_o (ped_fw + CM2 CM1 i_md3 + CM1 i_md1), so CM2 is the only term that separates the full-wave lobes. hwp takes CM2 CM4 i_md3 and hwn takes CM1 CM3 i_md1. Each mirror has one pole at its standing current, which shapes the waveform but leaves the average.
5. The noise at each conducting polarity is the Z current's noise from a `.noise` run of the ccii with X sourcing or sinking 50 uA and R_in of the resistor array on X, times the lobe's path gain and R_o. To it is added the noise at fw from a `.noise` run of the mirror bank carrying the same lobe into its R_o of the resistor array, which holds R_o's own noise. Both are integrated from 10 Hz to 1 kHz, and the figure is the mean power of the two polarities, taken to rms.

The noise figure is an estimate, because `.noise` linearises one operating point. In the running rectifier the ccii's low-frequency noise is multiplied by the sign of the carrier and moves to the carrier's odd harmonics, while its noise near those harmonics folds down into the band. The estimate counts the first in band and leaves out the second.

The model's figures at each locked corner, from the model bench (`signoff sim signoff/rectifier.toml model --corner C --out build/model_corners/C`, one corner a run, commit fd3866a, printed by `python3 scripts/model_table.py build/model_corners tt ss_cold ss_hot ff_hot`):

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Z copy ratio, X sourcing 100 uA |  | 1.00078 | 1.00076 | 1.00105 | 1.00123 |
| Z copy ratio, X sinking 100 uA |  | 1.00039 | 1.00029 | 1.00043 | 1.00073 |
| Voltage gain y to x |  | 1.00012 | 1.00007 | 1.00016 | 1.00011 |
| Rx at 10 Hz | ohm | 0.589 | 0.622 | 0.803 | 0.953 |
| Rx at 1 MHz, magnitude | ohm | 32.9 | 41.8 | 44 | 29.9 |
| CM1, s to fw (both lobes) |  | 1.0003 | 0.99955 | 0.99921 | 0.99945 |
| CM2, n3 to s (positive lobe only) |  | 1.0003 | 0.99989 | 1.0003 | 1.0018 |
| CM3, to hwn |  | 1.0009 | 1.0004 | 1.001 | 1.0026 |
| CM4, to hwp |  | 0.99901 | 0.99887 | 0.99899 | 0.99842 |
| CM1 pole at its standing current | MHz | 24.1 | 31.1 | 11.9 | 9.82 |
| CM2 pole at its standing current | MHz | 16.2 | 18.6 | 13 | 13.2 |
| CM3 pole at its standing current | MHz | 43 | 50 | 33.5 | 36.3 |
| CM4 pole at its standing current | MHz | 23.4 | 26.5 | 20 | 20.8 |
| MD1 idle current | uA | 0.0906 | 0.0456 | 0.103 | 0.198 |
| MD3 idle current | uA | 0.0906 | 0.0456 | 0.103 | 0.197 |
| Swing of D between the +/-100 uA peaks | V | 0.682 | 0.606 | 0.815 | 0.775 |
| Capacitance at D that the lost charge stands for | fF | 103 | 133 | 113 | 78.6 |
| Net current into D at zero input, code 00000 | uA | 0.0756 | -0.00163 | 0.0354 | 0.249 |
| Trim step | uA | 0.342 | 0.314 | 0.292 | 0.371 |
| Current left at D at the typical code | uA | 0.0756 | -0.00162 | 0.0365 | 0.277 |
| Lobe asymmetry at +/-100 mV DC | % | 0.226 | 0.0271 | 0.161 | 0.745 |
| Full-wave offset at zero input | mV | 0.233 | 0.116 | 0.41 | 1 |
| Incremental full-wave output, 10 mV, 1 MHz | mV | 6.09 | 6.148 | 5.986 | 5.845 |
| Full-wave average, 100 mV, 1 MHz | mV | 63.587 | 63.433 | 63.542 | 64.037 |
| Same, transistors (macro's fw_dc deck) | mV | 63.393 | 63.306 | 63.28 | 63.688 |
| Model against transistors | % | 0.305 | 0.201 | 0.415 | 0.548 |
| Noise, X sourcing 50 uA, 10 Hz to 1 kHz (estimate) | uVrms | 12.9 | 12.6 | 13.2 | 12.9 |
| Noise, X sinking 50 uA, 10 Hz to 1 kHz (estimate) | uVrms | 12.6 | 11.9 | 13.1 | 13.1 |
| Noise, mean of both polarities (estimate) | uVrms | 12.7 | 12.3 | 13.2 | 13 |

The model_agreement row holds the model to the transistors at tt only, and the other corners are given for reference. The model's zero-input offset (0.233 mV at tt, 1.00 mV at ff_hot) and lobe asymmetry without mismatch (0.23 % at tt, 0.74 % at ff_hot) follow the transistors' fw_offset (0.228 and 1.007 mV) and lobe_balance_corners (0.08 % and 0.63 %) of the whole sign-off.
