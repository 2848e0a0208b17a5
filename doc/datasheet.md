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

Every figure in this datasheet names the run that made it: the bench, the corner, the netlist and the commit. The netlist is given as the run labelled it, followed by the cells that its cells.spice holds as extracted. In every transistor run so far rect_cell and mirror_bank were extracted from their layouts (capacitance only), and the ccii, trim_dac, bias_dist and res_array were schematics with estimated wire loads. Such a run is labelled "schematic" as long as any cell has no layout, so you will read "schematic with rect_cell and mirror_bank extracted". Every run named here simulated the circuits (xschem/, layout/ and top/) of commit ce330e0, except where a run names another commit. Commit 9905946 added the ccii's Miller network (CM and RM), which carries no DC current. The runs of commit ce330e0 therefore differ from the present circuit in the ccii loop's response near its crossover, and the mismatch runs also in the draw that a given seed makes, because the two new devices take draws of their own and shift those of every device after them. The locked corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C).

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

Pin currents at tt, positive into the pin, from `make pins CORNER=tt` (pins bench, tt, schematic with rect_cell and mirror_bank extracted, commit ce330e0).

| Pin | Zero input (uA) | 100 mV, 1 MHz, average (uA) | 100 mV, 1 MHz, peak (uA) | Power-down (uA) |
|---|---|---|---|---|
| vdd | 554.4 | 853.8 | 1260 | < 0.001 |
| vss | -564.3 | -802.6 | -979.9 | -10.18 |
| vin | < 0.001 | < 0.001 | -0.06055 | < 0.001 |
| vcm | 0.008298 | 0.01314 | 96.99 | < 0.001 |
| vcmo | -0.1554 | -61.32 | -193.3 | < 0.001 |
| ibias | 10.1 | 10.1 | 10.1 | 10.18 |
| pd | < 0.001 | < 0.001 | -0.01841 | < 0.001 |
| trim0 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim1 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim2 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim3 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| trim4 | < 0.001 | < 0.001 | -0.056 | < 0.001 |
| fw | < 0.001 | < 0.001 | -2.69 | < 0.001 |
| hwp | < 0.001 | < 0.001 | -2.633 | < 0.001 |
| hwn | < 0.001 | < 0.001 | 2.548 | < 0.001 |

The trim, pd and vin pins draw only gate leakage and capacitive current. The output pins carry only the current of their 2 pF loads, because the signal current of each output returns through its R_o to vcmo. The same bench was run at ss_cold and ff_hot, one corner a run, and `make pins-table` sets the pins that carry current side by side.

Pin currents in uA at tt, ss_cold, ff_hot, on the pins that carry 0.001 uA or more, from `make pins CORNER=tt`, `make pins CORNER=ss_cold`, `make pins CORNER=ff_hot` and `make pins-table` (pins bench, one corner a run, schematic with rect_cell and mirror_bank extracted, commit ce330e0).

| Pin | State | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vdd | Zero input | 554.4 | 500.1 | 621.9 |
| vdd | 100 mV, 1 MHz, average | 853.8 | 778.1 | 946 |
| vdd | 100 mV, 1 MHz, peak | 1260 | 1162 | 1382 |
| vdd | Power-down | < 0.001 | < 0.001 | 0.2913 |
| vss | Zero input | -564.3 | -510.1 | -631.7 |
| vss | 100 mV, 1 MHz, average | -802.6 | -732.7 | -888.4 |
| vss | 100 mV, 1 MHz, peak | -979.9 | -909 | -1072 |
| vss | Power-down | -10.18 | -10.17 | -10.48 |
| vin | 100 mV, 1 MHz, peak | -0.06055 | -0.06802 | -0.05435 |
| vcm | Zero input | 0.008298 | 0.02758 | -0.005431 |
| vcm | 100 mV, 1 MHz, average | 0.01314 | 0.0308 | 0.002037 |
| vcm | 100 mV, 1 MHz, peak | 96.99 | 87.86 | 107.1 |
| vcm | Power-down | < 0.001 | < 0.001 | 0.001529 |
| vcmo | Zero input | -0.1554 | -0.05459 | -0.3227 |
| vcmo | 100 mV, 1 MHz, average | -61.32 | -55.48 | -67.68 |
| vcmo | 100 mV, 1 MHz, peak | -193.3 | -175.3 | -213.3 |
| vcmo | Power-down | < 0.001 | < 0.001 | 0.003494 |
| ibias | Zero input | 10.1 | 10.09 | 10.11 |
| ibias | 100 mV, 1 MHz, average | 10.1 | 10.09 | 10.11 |
| ibias | 100 mV, 1 MHz, peak | 10.1 | 10.09 | 10.11 |
| ibias | Power-down | 10.18 | 10.17 | 10.19 |
| pd | 100 mV, 1 MHz, peak | -0.01841 | -0.01736 | -0.01508 |
| trim4 | 100 mV, 1 MHz, peak | -0.056 | -0.06538 | -0.06426 |
| fw | 100 mV, 1 MHz, peak | -2.69 | -2.79 | -2.597 |
| hwp | 100 mV, 1 MHz, peak | -2.633 | -2.75 | -2.504 |
| hwn | 100 mV, 1 MHz, peak | 2.548 | 2.724 | 2.349 |

### Supply current with a DC input

The supply current grows with the input, because the X current, its Z copy and each mirror that carries the signal are all drawn from vdd. Size your supply and both references for the largest input that you expect, not for the 100 mV rating. A positive input costs more than a negative one, because the X current and the fw and hwp output currents then come from vdd, while at a negative input the X current and the hwn output return to vss.

Supply and reference currents with the input held at vcm plus the offset shown, from `make supply-dc` (supply_dc bench, one corner a run, schematic with rect_cell and mirror_bank extracted, commit ce330e0). Each figure is the average over the last 2 us of a 10 us run at the typical code, and the reference currents are positive into the pin.

| Input (mV) | vdd at tt (mA) | vdd at ss_cold (mA) | vdd at ff_hot (mA) | vcm at tt (uA) | vcmo at tt (uA) | fw - vcmo at tt (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.5544 | 0.5001 | 0.6219 | 0.0083 | -0.1554 | 0.176 |
| +100 | 1.272 | 1.173 | 1.393 | -96.89 | -193.1 | 99.62 |
| +300 | 2.73 | 2.318 | 3.032 | -290.7 | -562.8 | 285.2 |
| -100 | 0.7853 | 0.701 | 0.8813 | 96.92 | 0.0525 | 99.74 |
| -300 | 1.313 | 1.172 | 1.439 | 290.8 | 0.6733 | 297.8 |

At +300 mV, three times the rated peak, the positive lobe compresses: fw - vcmo is 285.2 mV at tt, 240.4 mV at ss_cold and 293.5 mV at ff_hot, while the negative lobe still reaches 297.8, 298.3 and 288.2 mV. Your vcmo reference must then sink 0.56 mA at tt and 0.63 mA at ff_hot, and your vcm reference 0.29 mA and 0.32 mA. The vcm pin carries the X current in both directions. The vcmo pin carries the fw and hwp currents of a positive input, while at a negative input the hwn current that it supplies and the fw current that returns to it cancel.

## Electrical characteristics

The table below was printed by `python3 scripts/datasheet_table.py build/signoff/rectifier/spec/values.csv build/model_corners/values.csv --run "whole sign-off, 9905946" --model-run "model bench in the whole sign-off, 9905946"`, which reads each row's netlist from the run folders beside values.csv. The transistor rows come from the whole sign-off, `signoff run signoff/rectifier.toml`, of commit 9905946. The two model rows come from the model bench of the same sign-off, one corner a run, gathered by `python3 scripts/model_table.py build/model_corners tt ss_cold ss_hot ff_hot --csv build/model_corners/values.csv` with each corner's folder linked to the sign-off's own. Min and Max are taken over the corners at which the row runs. The trim code is the typical code 00000 except in the mismatch rows, where each sample has its own.

| Parameter | Condition | Min | Typical (tt) | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `function_typical` | Worst half-cycle average of the three outputs against ideal rectification, 100 mV peak, 1 MHz, typical, tt only | 1.362 | 1.362 | 1.362 | 10 max | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `function` | Worst half-cycle average of the three outputs against ideal rectification, 100 mV peak, 1 MHz, every corner | 1.347 | 1.362 | 1.943 | 10 max | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `fw_dc_error` | Full-wave DC output at 100 mV peak, 1 MHz, against 63.7 mV, typical trim code, every corner | -0.7988 | -0.558 | -0.558 | +/-4 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `lobe_asymmetry` | Full-wave lobe asymmetry from a DC sweep at +/-100 mV, each sample trimmed, mean +/- 3 sigma, tt only, 30 samples | -1.405 | -1.405 to 0.8611 | 0.8611 | +/-2 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `fw_offset` | Residual full-wave offset at zero input, typical trim code held, every corner | 0.1103 | 0.1758 | 0.2952 | +/-2 | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `offset_untrimmed` | Full-wave offset at zero input before trim (zero correction code), reported, every corner (stretch) | 0.1103 | 0.1758 | 0.2952 | reported | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `fw_incremental` | Full-wave DC output at 10 mV peak, 1 MHz, minus the zero-input output: 6.37 mV within 15%, every corner | 5.911 | 6.048 | 6.101 | 5.415 to 7.325 | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `wakeup` | Power-down release to every output within 1% of its settled value, +100 mV DC input, every corner | 0.8506 | 1.206 | 1.535 | 2 max | us | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `supply_current` | Supply current at zero input, tt only | 0.5544 | 0.5544 | 0.5544 | 0.9 max | mA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `powerdown_current` | Supply current in power-down, bench sources excluded, ff_hot only | 0.2898 |  | 0.2898 | 2 max | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `loop_stability` | Worst phase margin of every feedback loop, at X currents of 0 and +/-100 uA, every corner | 49.62 | 59.16 | 64 | 45 min | deg | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `model_agreement` | Model against transistors, full-wave DC output at 100 mV peak, 1 MHz, tt only | 0.3387 | 0.3387 | 0.3387 | +/-2 | % | model | model bench in the whole sign-off, 9905946 |
| `fw_5mhz_flatness` | Full-wave DC output at 5 MHz against its 200 kHz value, 100 mV peak, extracted core, every corner (stretch) | -0.232 | -0.1144 | -0.1116 | +/-1 | dB | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `output_noise` | Full-wave output noise from 10 Hz to 1 kHz, model estimate from .noise at each conducting polarity, every corner (stretch) | 11.84 | 13.53 | 15.01 | 50 max | uVrms | model | model bench in the whole sign-off, 9905946 |
| `lobe_balance_corners` | Full-wave lobe asymmetry at +/-100 mV DC without mismatch, typical trim code, at every corner | -0.3154 | -0.1243 | 0.263 | +/-1 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `powerdown_output_offset` | Worst of fw, hwp and hwn against vcmo in power-down with +100 mV held at the input. The 0.1 mV limit is 0.1 uA of leakage into one R_o, every corner | 1.025e-05 | 0.0002453 | 0.001103 | 0.1 max | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `powerdown_x_current` | X current returned through vcm in power-down with +100 mV held at the input, leakage only, every corner | -0.001556 | -2.648e-05 | 3.652e-06 | +/-0.1 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `x_quiescent_current` | Quiescent current of the ccii's X output at zero input, from MPX in a transient. The design spans about 25 uA (ss_cold) to 107 uA (ff_hot), and the window leaves room either side so that a starved or runaway class-AB loop shows, every corner | 46.86 | 67.5 | 93.19 | 12 to 150 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `lobe_asymmetry_held` | Full-wave lobe asymmetry at +/-100 mV DC, code found at 27 C and 1.8 V and held at the corner, mean +/- 3 sigma, ss_cold, ss_hot and ff_hot, 30 samples | -1.918 |  | 1.247 | +/-2 | % | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `fw_offset_trimmed` | Full-wave offset at zero input of each sample at its held code, mean +/- 3 sigma, every corner, 30 samples | -1.065 | -0.7272 to 1.167 | 1.412 | +/-2 | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `untrimmed_fw_offset` | Full-wave offset at zero input of each sample at code 00000, mean +/- 3 sigma, tt only, 30 samples (stretch) | -2.028 | -2.028 to 5.113 | 5.113 | reported | mV | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `signal_path_saturation` | Least abs(Vds) - abs(Vdsat) over the Z copies, the conducting MD1 or MD3 and every mirror main and cascode, at +/-100 mV DC and zero input, every corner | 0.05292 | 0.07873 | 0.07873 | 0.05 min | V | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `loop_diode_drains` | Drain-source voltage of MD2 and MD4 less 4 kT/q, zero input, so that both stay saturated and the translinear loop sets the idle current, every corner | 0.04092 | 0.307 | 0.4787 | 0 min | V | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `md1_idle_current` | Idle current of MD1 in the macro at zero input, typical trim code, every corner | 0.05182 | 0.07772 | 0.1232 | 0.03 to 0.3 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `md3_idle_current` | Idle current of MD3 in the macro at zero input, typical trim code, every corner | 0.04679 | 0.09092 | 0.1989 | 0.03 to 0.3 | uA | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |
| `bias_saturation` | Least abs(Vds) - abs(Vdsat) over every current-carrying device of the ccii and bias_dist, at +/-100 mV DC and zero input. Devices in triode by construction are named with their reason in the bench, every corner | 0.05292 | 0.09305 | 0.09305 | 0.05 min | V | schematic with rect_cell and mirror_bank extracted | whole sign-off, 9905946 |

Mismatch rows, mean - 3 sigma to mean + 3 sigma at each corner:

- `lobe_asymmetry`: tt -1.405 to 0.8611 %
- `lobe_asymmetry_held`: ss_cold -1.918 to 1.247, ss_hot -1.382 to 0.5844, ff_hot -0.9341 to 1.226 %
- `fw_offset_trimmed`: tt -0.7272 to 1.167, ss_cold -1.065 to 1.412, ss_hot -0.6553 to 1.212, ff_hot -0.3794 to 1.017 mV
- `untrimmed_fw_offset`: tt -2.028 to 5.113 mV

The Source column gives the netlist of each row's runs. The sign-off labels every transistor row "schematic" in its values.csv, as it must while four cells have no layout, and its run folders held rect_cell and mirror_bank as extracted.

Because the typical code is 00000, `offset_untrimmed` repeats `fw_offset`, and `untrimmed_fw_offset` gives each sample's offset at code 00000 instead. Every row is met at every locked corner. The held-code lobe asymmetry at ss_cold (-1.92 % against 2 %, 30 samples) is the thinnest margin of the table, and the loop's phase margin is thinnest at ss_cold, 49.6 deg against 45. signoff/pending lists what is not met outside the table: the trim range and two devices at crossings.

## Trim

You trim each part once, at production test at 27 C and 1.8 V, and it keeps its code over temperature and supply. Take every reading as a DC voltage against vcmo, with the input held at the level that each step gives.

1. Set the code to 00000 and read the pedestal that each half-wave output leaves in its blocked half: hwp - vcmo at vin = vcm - 5 mV, and hwn - vcmo at vin = vcm + 5 mV.
2. At vin = vcm, the balance of a code is (hwp - vcmo) + (hwn - vcmo) less both pedestals. It rises with the correction.
3. Choose, of the 31 corrections from -15 to +15 LSB, the one whose balance is closest to zero. A bisection on the sign of the balance finds the zero crossing in five readings, and the closer of the two codes on either side of it is taken (sansdiode/trim.py).

The pedestals are subtracted because they are standing currents of the half-wave paths, not an input offset, and a balance read raw would trim them into D. The full-wave output's own pedestal, the standing current's ratio error through CM5, CM2, CM1 and CM6, cannot be trimmed from D and stays in the full-wave offset.

The code is sign and magnitude. With trim[4] at 0 the DAC sources current into D (a positive correction), with trim[4] at 1 it sinks, and trim[3:0] sets the magnitude in binary-weighted steps of about 0.34 uA at tt (5.1 uA full scale). The DAC's unit current is derived from a res_high_po unit drawn like R_in, so the step follows R_in and stays near 0.35 mV at the input at every corner. Code 00000 is no correction.

Trim step and full scale at each locked corner, from `make trim-steps` (trim_dac testbench with a 1 uA reference, one corner a run, schematic, commit 0493ab8). The step at the input is the step times R_in of the same corner.

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Step (1 LSB) | uA | 0.3419 | 0.3145 | 0.2917 | 0.3658 |
| Full scale, code 01111 | uA | 5.122 | 4.709 | 4.374 | 5.557 |
| Full scale, code 11111 | uA | -5.186 | -4.72 | -4.416 | -5.673 |
| R_in | ohm | 1031 | 1138 | 1231 | 932.5 |
| Step at the input | mV | 0.3523 | 0.3578 | 0.3591 | 0.3411 |
| Full scale at the input, code 01111 | mV | 5.278 | 5.356 | 5.384 | 5.181 |
| Full scale at the input, code 11111 | mV | -5.345 | -5.37 | -5.437 | -5.29 |

In the macro the DAC takes its reference from bias_dist, and the model bench reads a step of 0.342, 0.314, 0.292 and 0.371 uA at the same corners (Model, below).

| Correction | Code (trim[4:0]) |
|---|---|
| +15 LSB | 01111 |
| +1 LSB | 00001 |
| 0 | 00000 |
| -1 LSB | 10001 |
| -15 LSB | 11111 |

The typical code, which the search finds at tt without mismatch, is 00000. It is kept in top/trim_code.sp, is rewritten by `make trim-code`, and is the code of every bench that does not trim its own samples.

The lobes bench repeats the production trim for each mismatch sample at 27 C and 1.8 V and then measures at the corner with the code held (`lobe_asymmetry_held` and `fw_offset_trimmed` above). The held code leaves an input current at D of 0.098 uA sigma at tt and 0.106 uA sigma at ss_cold over the 30 samples of the whole sign-off, which holds the trim step's own share and each part's drift between 27 C and the corner. The untrimmed input current at D has a sigma of 1.82 uA over the same samples at tt, so the 5.1 uA full scale covers 2.8 sigma, not the 4 sigma that the design asks (signoff/pending). No sample of the whole sign-off or of the long runs ran beyond the trim range.

## Power-down and wake-up

When pd is high, the bias block shunts the ibias current to vss and pulls every bias line to its off rail, the CCII clamps its output stage, and the rectifier cell clamps the gates of MD1 to MD4 (va to vss, vb to vdd), so every mirror current is zero and each output sits at vcmo through its R_o. The current into ibias keeps flowing (about 10.2 uA in the pins run) and returns through vss, so count it in your system's power-down budget.

A part started in power-down draws less than 0.001 uA from vdd at tt and ss_cold and 0.29 uA at ff_hot (the pins runs above). The locked `powerdown_current` row is read 23 to 25 us after pd rises from operation at +100 mV, and gives 0.290 uA at ff_hot in the whole sign-off, the same as a part started in power-down. `powerdown_output_offset` and `powerdown_x_current` give the outputs and the X current in the same run.

After pd falls, the macro settles within the `wakeup` time of the table above, measured from the 50 % point of pd's falling edge until every output stays within 1 mV of its settled value at +100 mV DC input. No block is self-biased, so this run, which starts from zero current, is also the start-up evidence.

## Application notes

### Output reference

Take the reference of the following filter and ADC at the vcmo pin, and drive vcmo at 0.9 V from a low impedance. The three R_o returns meet at the vcmo pin and together carry 2 max(i, 0), all of it in the positive lobe, so any impedance Z that they share with your reference adds 2Z/R_o of lobe asymmetry, which is 0.2 % an ohm. The route between the vcmo pin and your reference source does not count, as long as you read the outputs against the pin itself. Raised from 1 to 10 ohm, it moved the lobe asymmetry by at most 0.001 % in any of 30 trimmed samples (`make lobes-route`, lobes bench, tt, schematic with rect_cell and mirror_bank extracted, commit ce330e0, recorded in the long-run record). Your reference must sink the current that the vcmo pin sources, whose average and peak at 100 mV and 1 MHz are given under Pin currents. vcm carries the X current, up to about 100 uA peak, and must also be driven from a low impedance.

### Filtering the full-wave output

For a sine input of peak A, the full-wave output averages 2A/pi (63.7 mV at 100 mV) and carries ripple at twice the carrier, whose first harmonic is 4A/(3 pi) peak (42 mV at 100 mV). The output is a current into R_o, so each output looks to your filter like a source of resistance R_o (1 kohm) to vcmo, and a resistive load R_L to vcmo scales it by R_L/(R_L + R_o). Every figure here was simulated with 2 pF on each output and no other load.

Follow fw with a first-order or second-order low-pass whose corner lies well below the 2 MHz ripple, referred to vcmo, and let the ADC sample after it. A first-order corner at 20 kHz, for example, takes the 2 MHz ripple down by about 40 dB and a second-order one by about 80 dB.

### Power-up order

Bring vdd up before you drive vcm, vcmo or vin, or at the same time. If the references are at 0.9 V while vdd is still low, current flows from them through R_in and the three R_o into the macro and out of its vdd pin. At tt about 0.62 mA flows with vdd held at 0 V (0.21 mA from vcm and 0.41 mA from vcmo), and it falls below 1 uA once vdd passes about 0.47 V. At ff_hot it is 1.26 mA and lasts until vdd passes 0.58 V, and at ss_cold 0.27 mA until 0.32 V. If your references come up first, they must source this current and your vdd supply must accept it. The vin pin carries no current in this state. Once vdd is up, the macro settles to the supply current and full-wave offset of normal operation (0.556 mA and 0.17 mV at tt, 8 us after the ramp ends).

![Pin currents while vdd ramps up](power_sequencing_tt.png)

Pin currents against vdd as it ramps from 0 V to 1.8 V in 40 us, with vcm, vcmo and vin at 0.9 V from the start and the bias current ramping with vdd, from `make sequencing` (sequencing bench, tt, schematic with rect_cell and mirror_bank extracted, commit ce330e0). The same run at ss_cold and ff_hot gives the figures above. At ff_hot up to 11 uA flows out of vdd again later in the ramp.

### Output common mode

Every output rests at vcmo, within its offset, at zero input and in power-down. hwp and fw rise to vcmo + 100 mV and hwn falls to vcmo - 100 mV at full input. The macro was verified with vcmo at 0.9 V only.

## Curves

![DC transfer of the three outputs](dc_transfer_tt.png)

DC transfer at tt from `make dc-transfer` (dc_transfer bench, tt, schematic with rect_cell and mirror_bank extracted, commit ce330e0).

![Input and outputs over the last three cycles](fw_dc_tt.png)

Waveforms at 100 mV peak and 1 MHz from `make typical` (fw_dc bench, tt, schematic with rect_cell and mirror_bank extracted, commit ce330e0).

![Full-wave output against amplitude](fw_vs_amplitude.png)

Full-wave average against the input's peak amplitude at 1 MHz, from `make model-amplitude` and `make model-plots` (model_amplitude bench, tt, model from the block runs with transistor points of the macro at 1, 3, 10, 30 and 100 mV, schematic with rect_cell and mirror_bank extracted, commit ce330e0). The output sits below 2A/pi at every amplitude, most at a few millivolts (95.9 % of 2A/pi at 3 mV on the transistors), and the model lies 1.0 to 2.1 % above the transistors from 1 to 10 mV and 0.34 % at 100 mV.

![Full-wave output against frequency](fw_vs_frequency.png)

Full-wave average at 100 mV peak against frequency, from `make model-frequency` and `make model-plots` (model_frequency bench, tt, model from the block runs with transistor points at 100 kHz, 1, 5 and 10 MHz, schematic with rect_cell and mirror_bank extracted, commit ce330e0). The output falls with frequency because D takes a charge from each lobe at every change of polarity, and Rx turns inductive above 1 MHz. The model lies 0.35 % above the transistors at 100 kHz, 0.34 % at 1 MHz, 0.67 % at 5 MHz and 1.14 % at 10 MHz.

![Trimmed full-wave offset against temperature](offset_vs_temperature.png)

Full-wave offset at zero input and the typical code against temperature, from `make model-temperature` and `make model-plots` (model_temperature bench, blocks and macro at tt process and 1.8 V, each at -40, -10, 27, 60, 90 and 125 C, schematic with rect_cell and mirror_bank extracted, commit ce330e0). The model follows the transistors within 1.4 uV at every temperature, from 0.124 mV at -40 C to 0.257 and 0.258 mV at 125 C.

![Lobe asymmetry of 300 trimmed samples at ss_cold](lobe_asymmetry_ss_cold_300.png)

Lobe asymmetry of 300 fixed-seed mismatch samples at ss_cold, the worst corner, each trimmed at 27 C and 1.8 V and measured at -40 C and 1.71 V with its code held, from `make lobes-long CORNER=ss_cold SAMPLES=300` and `make lobes-histogram CORNER=ss_cold SAMPLES=300` (lobes bench, ss_cold, schematic with rect_cell and mirror_bank extracted, commit 9905946). Mean +/- 3 sigma is -1.80 to 1.43 % against the +/-2 % limit.

![rect_cell layout](rect_cell_layout.png)

![mirror_bank layout](mirror_bank_layout.png)

The layouts of rect_cell and mirror_bank from `make layout-png` (scripts/layout_png.py) on commit ce330e0. rect_cell has the dummy fingers beside MD1 and MD3, and mirror_bank the 60/3.75 um CM2 mains (171.4 by 361.7 um).

## Model

sansdiode/model.py is a behavioural model of the macro for the records that are too long for transistor runs. Its parameters come from five block decks in benches/model/, which the model bench (`model` in signoff/rectifier.toml) simulates at the corner with rect_cell and mirror_bank extracted. The same bench runs the macro's fw_dc deck and compares the two on the full-wave DC output. You can use the model to predict the output at other amplitudes, frequencies and temperatures, but never in place of the transistor rows of the table above.

The model follows the signal in five steps.

1. The ccii gives i_x = beta (vin - vcm) / (R_in + Rx) at the carrier, with beta and Rx complex and read from the ccii's ac run at the carrier frequency.
2. The Z copies give i_z = iz0 + alpha_p i_x when X sources and iz0 + alpha_n i_x when it sinks, each ratio taken at 50 and 100 uA. The trim DAC adds its current at the chosen code, so the net current into D is i_d = i_z + i_dac, and the trim residual is iz0 + i_dac.
3. The translinear loop splits i_d into i_md3 - i_md1 = i_d + Iq3 - Iq1 with i_md1 i_md3 = Iq1 Iq3, which gives the floor at zero input and the crossover rounding. The charge that D swings through, C_D dV_D, is taken from each lobe at every change of polarity, which lowers each lobe's average by f C_D dV_D. C_D is the capacitance that the rectifier cell's own 1 MHz run of the lost charge stands for, with the Z and DAC outputs on D.
4. Each lobe reaches each output through the product of the mirrors that it crosses: fw = R_o (ped_fw + CM2 CM1 i_md3 + CM1 i_md1), so CM2 is the only term that separates the full-wave lobes. hwp takes CM2 CM4 i_md3 and hwn takes CM1 CM3 i_md1. Each mirror has one pole at its standing current, which shapes the waveform but leaves the average.
5. The noise at each conducting polarity is the Z current's noise from a `.noise` run of the ccii with X sourcing or sinking 50 uA and R_in of the resistor array on X, times the lobe's path gain and R_o. To it is added the noise at fw from a `.noise` run of the mirror bank carrying the same lobe into its R_o of the resistor array, which holds R_o's own noise. Both are integrated from 10 Hz to 1 kHz, and the figure is the mean power of the two polarities, taken to rms.

The noise figure is an estimate, because `.noise` linearises one operating point. In the running rectifier the ccii's low-frequency noise is multiplied by the sign of the carrier and moves to the carrier's odd harmonics, while its noise near those harmonics folds down into the band. The estimate counts the first in band and leaves out the second.

The model's figures at each locked corner, from the model bench of the whole sign-off of commit 9905946 (one corner a run, printed by `python3 scripts/model_table.py build/model_corners tt ss_cold ss_hot ff_hot` with each corner's folder linked to the sign-off's own):

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Z copy ratio, X sourcing 100 uA |  | 1.00091 | 1.0009 | 1.00117 | 1.00116 |
| Z copy ratio, X sinking 100 uA |  | 1.00043 | 1.00032 | 1.00039 | 1.00075 |
| Voltage gain y to x |  | 1.00001 | 1.00001 | 1.00002 | 1.00002 |
| Rx at 10 Hz | ohm | 0.476 | 0.481 | 0.693 | 1.02 |
| Rx at 1 MHz, magnitude | ohm | 33.5 | 31.7 | 49.1 | 39.4 |
| CM1, s to fw (both lobes) |  | 0.99985 | 0.99969 | 0.99971 | 0.99996 |
| CM2, n3 to s (positive lobe only) |  | 1 | 0.99973 | 0.99984 | 1.0003 |
| CM3, to hwn |  | 1.0003 | 1.0002 | 1.0004 | 1.0006 |
| CM4, to hwp |  | 0.99902 | 0.99829 | 0.99912 | 0.99933 |
| CM1 pole at its standing current | MHz | 15.4 | 17.8 | 12.5 | 13 |
| CM2 pole at its standing current | MHz | 13.3 | 15 | 10.9 | 10.9 |
| CM3 pole at its standing current | MHz | 39.7 | 44.6 | 31.7 | 32.6 |
| CM4 pole at its standing current | MHz | 24.8 | 28.6 | 21.1 | 22 |
| MD1 idle current | uA | 0.0834 | 0.0476 | 0.0978 | 0.159 |
| MD3 idle current | uA | 0.0834 | 0.0476 | 0.0975 | 0.158 |
| Swing of D between the +/-100 uA peaks | V | 0.695 | 0.609 | 0.827 | 0.805 |
| Capacitance at D that the lost charge stands for | fF | 105 | 139 | 119 | 86.3 |
| Net current into D at zero input, code 00000 | uA | 0.0068 | -0.0154 | 0.00133 | 0.0275 |
| Trim step | uA | 0.342 | 0.314 | 0.292 | 0.37 |
| Current left at D at the typical code | uA | 0.00683 | -0.0154 | 0.00251 | 0.0557 |
| Lobe asymmetry at +/-100 mV DC | % | 0.0617 | -0.00877 | 0.0495 | 0.178 |
| Full-wave offset at zero input | mV | 0.175 | 0.11 | 0.243 | 0.293 |
| Incremental full-wave output, 10 mV, 1 MHz | mV | 6.113 | 6.141 | 6.001 | 6.007 |
| Full-wave average, 100 mV, 1 MHz | mV | 63.521 | 63.447 | 63.425 | 63.531 |
| Same, transistors (macro's fw_dc deck) | mV | 63.307 | 63.294 | 63.167 | 63.153 |
| Model against transistors | % | 0.339 | 0.242 | 0.408 | 0.597 |
| Noise, X sourcing 50 uA, 10 Hz to 1 kHz (estimate) | uVrms | 13.3 | 11.8 | 13.7 | 14.7 |
| Noise, X sinking 50 uA, 10 Hz to 1 kHz (estimate) | uVrms | 13.7 | 11.9 | 14.3 | 15.3 |
| Noise, mean of both polarities (estimate) | uVrms | 13.5 | 11.8 | 14 | 15 |

The model_agreement row holds the model to the transistors at tt only, and the other corners are given for reference. The model's zero-input offset (0.175 mV at tt, 0.293 mV at ff_hot) follows the transistors' fw_offset of the same sign-off (0.176 and 0.295 mV), and its lobe asymmetry without mismatch (0.06 % at tt, 0.18 % at ff_hot) lies within 0.2 % of the transistors' lobe_balance_corners (-0.12 % and 0.26 %).
