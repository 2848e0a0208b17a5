# lobes: held-code rows miss at the corners

Each sample is trimmed at 27 C and 1.8 V on its own process and keeps its code at the corner. With the DAC that follows R_in, 30 samples on the schematics gave:

| Corner | Lobe asymmetry, mean +/- 3 sigma (%) | Trimmed full-wave offset, mean + 3 sigma (mV) | Input current left at the held code, mean and sigma (uA) |
|---|---|---|---|
| tt | -1.38 to 1.56 | 2.003 | 0.00, 0.107 |
| ss_cold | -2.38 to 2.01 | 2.568 | -0.07, 0.134 |
| ss_hot | -1.91 to 1.33 | 2.102 | -0.02, 0.150 |
| ff_hot | -0.87 to 1.78 | 2.157 | 0.26, 0.137 |

The held codes hold their correction. At ff_hot the asymmetry fell from 2.71 % with the flat DAC to 1.78 %, and the input current left at ss_hot and ss_cold has no more spread than at tt.

Two causes remain outside the DAC, so these rows are not fixed. At ss_cold the lobe asymmetry has 0.73 % sigma that does not follow the input current left after trim, which is the unshared mirror path when cold (the design review, Review of the first cut, R11). The trimmed full-wave offset is the standing current's ratio error through CM5, CM2, CM1 and CM6 (R15), which the trim cannot see. At ff_hot every sample also keeps about 0.26 uA of input current whatever its code, which is the zero-input Z current of the ccii (R14), and it adds to that offset.
