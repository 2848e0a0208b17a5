# trim_dac: LSB 75 % high from narrow-width effect

The first DAC mirrored a 4 um wide reference (pfet_01v8, L 4 um) into a 1 um wide LSB source. The LSB came out at 0.436 uA instead of 0.25 uA, while the full scale was right, because the 1 um device has a lower threshold than the wide one. Every source is now built from 1 um fingers (the reference from four, bit 3 from eight), so each finger sees the same edge. The LSB was then 0.249 uA and the full scale +3.74 uA and -3.79 uA at tt, before the reference went to three fingers for a wider range.
