Design review
=============

The plan of the rectifier was reviewed before any circuit was designed, by reviewers who had no part in it and saw only the requirements and the plan. Each finding below is a case that failed on the plan as it stood, with the fix that was made and the test or run that covers it. A second reading of the plan added findings S1 to S3. The last column says plainly whether that test or run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Lobe asymmetry at tt over 30 samples. A 0.4 uA trim LSB leaves up to 0.2 uA of input current, which is 0.4 % of asymmetry, and the budget summed to 2.10 % against 2 %.
     - serious
     - LSB cut to 0.25 uA, the trim step and the search's residual put in the budget, and the row closed at 1.7 %. The design then measured 1.8 uA sigma of untrimmed offset instead of the 1.2 uA planned, and two of 30 samples ran out of range, so the LSB is now 1/3 uA with a full scale of 5 uA.
     - The lobes bench (lobe_asymmetry row, 30 samples) runs in CI. The longer runs are the make target lobes-long, recorded in the long-run record.
   * - R2
     - The trim search balanced hwp + hwn - 2 vcmo raw, which also holds the standing currents left in each blocked half, and trimmed them into D as an input offset.
     - serious
     - The search reads each half-wave output's pedestal in its blocked half (hwp at vcm - 5 mV, hwn at vcm + 5 mV) and subtracts both before it balances at zero input.
     - Exists. A unit test of the trim search on synthetic outputs with pedestals must pick the offset's code and not the pedestals'. The lobes bench prints the code, both pedestals and the residual input current.
   * - R3
     - fw_dc_error and the function rows at the hot corners with vin = -100 mV. A vrect taken from a CM2 replica rests D too low, and D then falls far enough to put the cascoded Z NMOS copy in triode.
     - serious
     - vrect is taken from a replica of S less MD1's Vdsat and limited near vcm, so D rests near X. MD1 and MD3 run near an inversion coefficient of 2 to 5 at the peak. ss_hot is one of the locked corners.
     - fw_dc runs at every corner in CI. The headroom bench, which prints D at +/-100 mV and the Vds margin of each Z copy, exists and runs at every corner.
   * - R4
     - Lobe asymmetry read against the bench source. The three output returns carry 2 max(i, 0), so a shared return impedance Z adds 2Z/R_o of asymmetry.
     - serious
     - Each R_o returns to the vcmo pin, and every bench reads every output against that pin.
     - Every bench reads against vcmo. ``make lobes-route`` runs the lobes bench at tt over the 30 seeds of the lobe_asymmetry row with the vcmo route at 1 and at 10 ohm. No sample moved by more than 0.0010 %, against the 0.05 % asked (Long runs, Output reference route).
   * - R5
     - fw_incremental at ff_hot with the typical code. Residual input current and the charge lost at D together took the row to 16.8 % against 15 %.
     - minor
     - The residual restated at 0.43 uA with the finer LSB, and the floor and residual computed together as a cycle average.
     - fw_small runs at every corner in CI (fw_incremental row).
   * - R6
     - Function rows at 1 MHz. CM2 sized at 600 um2 a device put a 3 to 6 MHz pole in the positive lobe and delayed it by 33 to 50 ns.
     - minor
     - CM2 sized by its incremental transconductance (144 um2 a device), every mirror pole above 10 MHz at its standing current.
     - The mirror bank's block bench prints each path's pole and delay. The function rows run at every corner in CI.
   * - S1
     - Power-down entered from operation at +100 mV. With no pd input the ccii's output gates would hold their last voltage on several pF and keep sourcing about 100 uA into R_in for milliseconds, while a bench that starts in power-down never sees it.
     - serious
     - pd is routed to the ccii, which clamps each output-stage gate to its off rail. The powerdown bench starts active at +100 mV, then asserts pd, and prints the supply current, the worst output offset from vcmo and the X current.
     - Exists: the powerdown bench, with the powerdown_current row at ff_hot and the project's rows on the output offset and the X current at every corner (R13).
   * - S2
     - The full-wave DC row could pass on a schematic core although the requirement names the extracted core, because nothing puts the extracted rect_cell and mirror_bank into the fw_dc deck.
     - serious
     - Every bench of the rectifier's sign-off simulates the extracted rect_cell and mirror_bank inside the full top level at every corner, and fails if either layout is missing.
     - Exists: the layout keys of both cells in the rectifier's sign-off configuration. A run with rect_cell's GDS removed was checked to fail every row of fw_dc.
   * - S3
     - The Z PMOS copy at the positive peak at ss_hot. D rises as far as it falls, and a cascoded PMOS copy at a gm/I of 8 needs more than the 0.41 V left below vdd.
     - serious
     - The positive-peak stack is checked with the negative one. The Z copies run at a lower peak Vdsat, and the limit on vrect was lowered to about 0.86 V at tt and 0.88 V at ss_hot, which moves D towards the middle of the two Z limits.
     - Exists: the headroom bench prints D at both peaks and each Z copy's margin at every corner.

Review of the first cut
-----------------------

The first cut was reviewed again before its corners were closed and its core drawn, from its operating points at +100 mV, -100 mV and zero input at every locked corner and from trimmed mismatch samples at the hot and cold corners. Figures below are from the extracted rect_cell and mirror_bank in the full top level unless marked schematic. Where a fix fell short, the row stands in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R7
     - CM1 and CM2 mains in triode at the +/-100 mV peak at every corner, and hwn at -9 mV in its blocked half at ff_hot.
     - serious
     - Each cascode gate comes from its own stack that follows its mirror over corners (vcn, vcn2 from a resistor divider over a moderate-inversion diode, vcp1 from a replica under a res_high_po drop). CM2's mains are standard-Vt 90/2.5 um, so its input cascode keeps its room when hot. CM1 missed at ss_hot and ff_hot, because its input cascode shared the Vsg of the lvt mains (three attempts in the failure note "mirror_bank: mains in triode at the peak, and no room for CM1 when hot"). The bank's architecture was changed for it in R21.
     - signal_path_saturation row at every corner, met since R21.
   * - R8
     - z_copy_headroom took the least Vds, not Vds - Vdsat.
     - serious
     - The row is replaced by signal_path_saturation, the least abs(Vds) - abs(Vdsat) over the Z copies, the conducting MD1 or MD3 and every mirror main and cascode, held to 50 mV. The ccii's Z copies are probed directly. Each drawn device is read through a shadow copy in the bench, driven from the nets that the layouts label, so the figure holds on the extracted core.
     - headroom bench at every corner, extracted core.
   * - R9
     - The ccii's class-AB PMOS replica starved at ss_cold (MB5 at 17 mV), so the loop ran on its NMOS half.
     - serious
     - The replica pair takes its body on its own source and is reshaped, MB5 is 16/1 on its own sink bias, and a temperature-rising bias feeds the AB loop. In the ccii block testbench every bias device keeps at least 79 mV at the locked corners and 64 mV at the crossings, except the MN7/MN8 branch mirror, which was left at the triode edge on purpose (saturating it raised the zero-input Z current at ff_hot). R19 saturates it.
     - x_quiescent_current row at every corner (supply bench); ccii block testbench at the crossings.
   * - R10
     - The vrect buffer was a loop with no stability figure.
     - serious
     - The stability bench reads the vrect loop at its feedback gate and the ccii loop at the x/xs break, each by voltage and current injection, and phase_margin_deg is the worst of both.
     - loop_stability on the extracted core at every corner.
   * - R11
     - Lobe asymmetry 1.87 % over 300 samples at tt only, unshared path at the triode edge when hot.
     - serious
     - CM2 standard-Vt at 225 um2 a device, the PMOS Z copy and MPX at 550 um2 with divider-biased cascodes. 30 samples gave 1.80 % at tt, and the held-code figure stayed above 1.5 % at the other corners until R20, after which 30 samples give -1.41 % at tt and -1.92 % at ss_cold.
     - lobe_asymmetry at tt and lobe_asymmetry_held at the other corners in CI; make lobes-long at four corners, recorded in the long-run record.
   * - R12
     - The trim search reached the end of its range over 300 samples.
     - minor
     - Not met. With 15 steps a sign, a full scale of 4 sigma (8 uA) needs an LSB of 0.53 uA, and an LSB of 0.495 uA took the asymmetry at tt to 2.17 %. The LSB stays near 0.34 uA (full scale 5.1 uA, 2.9 sigma of the 1.74 uA measured over 300 samples at tt on the design of that time, and 2.8 sigma of the 1.82 uA of the present design over 30 samples). No sample of the long runs reached the end of the range, and their code histograms are recorded. A sixth trim bit or a lower untrimmed offset is needed.
     - code histogram of make lobes-long (Long runs); listed in signoff/pending.
   * - R13
     - Power-down seen at ff_hot alone.
     - minor
     - Project rows on the output offset and the X current in power-down at every corner. as_printed stays on the bench for idd_ua and the output offset, with its reason beside it.
     - powerdown bench at every corner.
   * - R14
     - A trimmed part drifted out of its rows at the hot corners, because the DAC's unit current was flat while the offset follows R_in.
     - serious
     - The DAC unit comes from a threshold difference across res_high_po units drawn like R_in, so LSB times R_in moves by -4.6 % to +3.1 % over every corner and crossing. The lobes bench trims each sample at 27 C and 1.8 V and measures at the corner with the code held. The ccii's fold cascodes were lengthened, which cut the zero-input Z current at ff_hot from 0.29 to 0.07 uA, but the larger Z copy of R11 brought it back to 0.22 uA. After R19 and R20 the model bench reads 0.028 uA at ff_hot.
     - lobe_asymmetry_held and fw_offset_trimmed rows over 30 samples in CI (pending where missed); make lobes-long.
   * - R15
     - Full-wave offset after trim near or over 2 mV at 3 sigma.
     - serious
     - CM1, CM2, CM5 and CM6 enlarged and CM2 standard-Vt. The standing current's error at fw fell from 0.45 to 0.38 uA sigma in the mirror_bank testbench before the CM2 change, not by half, because at a fixed pole the error falls only with the square root of the standing current.
     - fw_offset_trimmed row at every corner (pending where missed).
   * - R16
     - MD4 out of saturation when hot, so MD1 and MD3 idled well above 0.1 uA at ff_hot.
     - serious
     - MD4's drain returns through a 0.23 V res_high_po level shift carried by a third copy of I1 and a second unit of I2. The rect_cell testbench drives the cell as the macro does.
     - loop_diode_drains, md1_idle_current and md3_idle_current rows at every corner (headroom bench). MD3 idled at 0.37 uA at ff_hot, over its 0.3 uA, because of the zero-input Z current of R14, until R19 and R20 (0.178 uA in the whole sign-off).
   * - R17
     - offset_untrimmed reported the trimmed circuit, because the typical code is 00000.
     - minor
     - The lobes bench prints each sample's full-wave offset at code 00000.
     - untrimmed_fw_offset stretch row (30 samples).

Review of the drawn core and the model
--------------------------------------

The design with rect_cell and mirror_bank drawn, the model and the datasheet was reviewed again before more blocks were drawn, from the operating point of every device at ss_cold and ff_hot and from cases that the benches did not run. R18, the drawing scripts, is taken up with the redrawn layouts and is not listed here. The figures below come from the whole sign-off of the design as it now stands (signoff run signoff/rectifier.toml, schematic with rect_cell and mirror_bank extracted) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R19
     - The ccii's fold mirror bottoms MN7 and MN8 (2 um2) sat in triode on purpose, -39 and -41 mV at ff_hot with -100 mV in. The zero-input Z current doubled between 27 C and 125 C at ff, and the pair added about 0.95 uA sigma of untrimmed offset.
     - serious
     - MN7 and MN8 are 14/0.4 um (5.6 um2). Their Vdsat fits under ngate at ff_hot, their Vgs leaves MP5B its room at ss_cold, and the area keeps the mirror's pole clear of the loop's crossover. A narrow vbn2 diode keeps the pair and its cascodes saturated at ff, 125 C and 1.71 V. MP5B holds MP5's drain at the level of pa, so both fold cascodes see one Vds and the zero-input Z current stays within 0.1 uA.
     - bias_saturation, the least abs(Vds) - abs(Vdsat) over every current-carrying device of the ccii and bias_dist at +/-100 mV and zero input, at least 50 mV: 52.9 mV at ff_hot (MNZ), 55.7 mV at ss_cold (MP5B), 64.4 mV at ss_hot and 93.1 mV at tt in the whole sign-off, and the ccii testbench at the crossings in the long-run record (MP6 keeps 48.4 mV at ff_hot with high passives, listed in signoff/pending). md3_idle_current at every corner.
   * - R20
     - The held code drifted, because the X quiescent current moved x0.62 (ss, -40 C) and x1.56 (ff, 125 C) while the DAC follows R_in.
     - serious
     - MB13 and MB14 feed the class-AB replica sinks a fixed share of ib_ccii beside the Widlar share (the failure note "ccii: quiescent current too steep with temperature"). The tail (MT2) and the fold sources (MP3W, MP4W) take a share of the Widlar current that rises with temperature, which holds the input pair's gm and the loop gain when hot and raises the quiescent current when cold. The NMOS Z copy and MNX are 100/2 um, longer at half the area, and CM2's mains 60/3.75 um, so the unshared pairs' gm at the peak, which sets their lobe error, is lower when cold (the failure notes "ccii: lobe asymmetry spread after the class-AB rework" and "mirror_bank: CM2 area does not narrow the lobe spread"). The current left at D at the held code is 0.106 uA sigma at ss_cold and 0.100 uA at ff_hot over the 30 samples of the whole sign-off, against 0.20 and 0.21 uA before, and it holds the trim step's own 0.098 uA (tt).
     - lobe_asymmetry_held and fw_offset_trimmed over 30 samples at every corner in the whole sign-off; ``make lobes-long`` at ss_cold (300) and ff_hot (100), recorded in the long-run record. Met: -1.92 % at ss_cold, -1.38 % at ss_hot and 1.23 % at ff_hot, trimmed offset 1.41 mV or less.
   * - R21
     - CM1's input cascode sat inside its diode loop, so its room was the lvt mains' own Vsg, which ff_hot does not give. CM3's and CM6's cascode gates came from resistors on a fixed current.
     - serious
     - CM1's mains are standard-Vt 60/2 um (four fingers), and their gate line is driven from s by the lvt follower M1G (200/0.5 um at 50 uA), so the input stack's room is the mains' Vsg less the follower's Vgs. vcn comes from a replica of the CM3 and CM6 cascodes over an lvt diode, so it follows their Vgs. CM2's mains are 60/3.75 um, longer at the same area, so their lobe error at the peak, which goes as 1/L, is smaller (the failure note "mirror_bank: CM2 area does not narrow the lobe spread").
     - signal_path_saturation at every locked corner, with no out_of_reach key: 52.9 mV or more (ff_hot, MNZ), with CM1 at 63 mV or more. ``make crossings`` at the crossings (Long runs). The mirror_bank testbench on the extracted cell in the mirror_bank sign-off gives CM1's pole at 12.6 MHz or more and the s-to-fw peaking at 0.43 dB or less, and the wakeup row gives 1.54 us at ss_cold.
   * - R22
     - CM1's input cascode in triode at ff_hot gave a 3 % ratio error on the standing current.
     - serious
     - As R21.
     - fw_offset at every corner (0.295 mV at ff_hot) and fw_offset_trimmed.
   * - R23
     - In power-down the gates of MD1 to MD4 and node D were held by leakage alone.
     - serious
     - MCA clamps va to vss and MCB clamps vb to vdd in power-down (standard Vt, L 0.5 um), and MSH opens the level shift so that the clamped vb drives no current into MD4's drain.
     - powerdown_current, powerdown_output_offset and powerdown_x_current at every corner with the clamps (0.290 uA, 0.0011 mV and -0.0016 uA at ff_hot), and the rect_cell sign-off.
   * - R24
     - MD1 and MD3 had no dummies of their own.
     - minor
     - Dummy fingers beside MD1 and MD3 in the rect_cell layout table.
     - md1_idle_current and md3_idle_current on the extracted cell at every corner (MD1 0.052 to 0.123 uA, MD3 0.047 to 0.199 uA), and the rect_cell sign-off (DRC, LVS).
   * - R25
     - bias_dist's output mirror bottoms kept 0.5 to 1.3 mV of margin at ff_hot under gate-tied lvt cascodes.
     - minor
     - The cascodes take vcasc from a bias leg of their own.
     - bias_saturation at every corner (bias_dist's least margin 76.2 mV or more).
   * - R26
     - signoff labels a row "schematic" while any cell of its bench has no layout, which is right, and the project's tables wrote "extracted core" whatever the label.
     - serious
     - The pending row tool_netlist_label is removed. scripts/run_label.py labels each figure from its run's own label and names the extracted cells from the run's cells.spice.
     - tests/test_datasheet_scripts.py: a schematic run is never published as extracted, a fully drawn run is, a label that its cells contradict fails, and the results table names each row's netlist.
   * - R27
     - post.py, behind loop_stability, wakeup and the headroom rows, had no tests, and abs() hid a probe of the wrong sign.
     - serious
     - Known-answer tests, and the probe's sign is checked instead of hidden.
     - tests/test_post.py: the margin of a two-pole loop, the Middlebrook loop gain of a known case, the falling edge in both orders and a probe of the wrong sign, which must fail. tests/test_model.py: the split with Iq1 different from Iq3 against values solved by hand.
   * - R28
     - Records named no run or an older design.
     - minor
     - The results table is written by ``make results`` from the last whole sign-off, and every datasheet figure names its run and commit.
     - The results table, the datasheet and the long-run record.
   * - R29
     - The inductor break took M1's gate off x, so ss_cold at +100 mV read 46.3 deg, not 42.8.
     - serious
     - Double injection at x/xs, and CM with RM from x to pgate.
     - loop_stability, 49.6 deg at ss_cold.
