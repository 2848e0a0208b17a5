# ccii: lobe asymmetry spread after the class-AB rework

With the PMOS half of the class-AB loop working again (ccii-ab-replica-cold.md), the lobes bench at tt over its 30 samples gives a lobe asymmetry of 1.88 % (mean plus 3 sigma, sigma 0.59 %), against 1.70 % (sigma 0.52 %) for the first cut on the same seeds. The row still holds its 2 % limit, but with less room.

The off side of the output stage now carries more current at the negative peak. At tt the PMOS output keeps 24 uA at -100 mV instead of 7.7 uA, while the NMOS output keeps 18 uA at +100 mV instead of 34 uA, so the less well matched PMOS Z copy (225 um2) now adds its error to the negative lobe. Lowering Iq by a quarter (MPR and MNR 33 % wider) brought these currents to 17 and 13 uA, but the spread grew to 2.17 %, so the off-side current is not the whole cause. A narrower MAP pair lowers the PMOS current at the peak but takes back the room that MB5 needs at ss_cold.

MPX and MPZ now have the budgeted 550 um2 (see "ccii: PMOS Z copy out of room at the 120 uA peak"), but the lobes testbench at tt on the same 30 seeds still gives 1.90 % (sigma 0.58 %), so the larger copy is not the cure. The area was added as width at the same 1.25 um length. That lowers the overdrive at the peak about as much as it lowers the threshold spread, so the lobe error of the pair, which goes as sigma(Vt)/Vov, barely moves. A longer MPZ would lower it, at the cost of either Vdsat at 125 C and 1.71 V or gate capacitance in the ccii loop. The cause of the wider spread is still open.
