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
     - The lobes bench (lobe_asymmetry row, 30 samples) runs in CI. The longer run is the make target lobes-long (300 samples), and doc/long_runs.md records whether it has been run.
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
     - Exists for the reading: every bench reads against vcmo. The lobes run with the route raised to 10 ohm does not exist yet and is listed as pending.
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
     - Exists: the powerdown bench (powerdown_current row at ff_hot), with the outputs and the X current printed at every corner.
   * - S2
     - The full-wave DC row could pass on a schematic core although the requirement names the extracted core, because nothing puts the extracted rect_cell and mirror_bank into the fw_dc deck.
     - serious
     - fw_dc and fw_flat are to instantiate the extracted rect_cell and mirror_bank in the full top level at every corner and fail if either extracted netlist is missing.
     - Not built yet: the layout does not exist. Listed as pending.
   * - S3
     - The Z PMOS copy at the positive peak at ss_hot. D rises as far as it falls, and a cascoded PMOS copy at a gm/I of 8 needs more than the 0.41 V left below vdd.
     - serious
     - The positive-peak stack is checked with the negative one. The Z copies run at a lower peak Vdsat, and the limit on vrect was lowered to about 0.86 V at tt and 0.88 V at ss_hot, which moves D towards the middle of the two Z limits.
     - Exists: the headroom bench prints D at both peaks and each Z copy's margin at every corner.
