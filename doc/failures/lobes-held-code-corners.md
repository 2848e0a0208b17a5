# lobes: held-code rows miss at the corners

Each sample is trimmed at 27 C and 1.8 V on its own process and keeps its code at the corner. With the DAC that follows R_in, 30 samples with rect_cell and mirror_bank extracted gave:

| Corner | Lobe asymmetry, mean +/- 3 sigma (%) | Trimmed full-wave offset, mean + 3 sigma (mV) | Input current left at the held code, mean and sigma (uA) |
|---|---|---|---|
| tt | -1.81 to 1.93 | 2.008 | -0.01, 0.102 |
| ss_cold | -2.95 to 2.46 | 2.513 | -0.08, 0.129 |
| ss_hot | -2.46 to 1.85 | 2.216 | -0.03, 0.183 |
| ff_hot | -1.19 to 2.02 | 2.177 | 0.29, 0.142 |

On the schematics the same samples gave 1.56 %, 2.38 %, 1.91 % and 1.78 % of asymmetry, so the drawn cells add spread of their own.

The held codes keep their correction. The change of the input current from 27 C to the corner has no more than 0.007 uA a code of slope against the code, so the DAC follows R_in to about 2 %. At ff_hot the asymmetry fell from 2.71 % with the flat DAC to 2.02 %.

What remains lies outside the DAC, so these rows are not fixed here:
- At ss_cold the lobe asymmetry has 0.90 % sigma that does not follow the input current left after trim. This is the unshared mirror path when cold (the design review, Review of the first cut, R11).
- At ss_hot the input current drifts by 0.15 uA sigma from sample to sample whatever the code, which adds about 0.5 % sigma to the asymmetry. At ff_hot every sample also keeps about 0.28 uA whatever its code, which is the ccii's zero-input Z current (R14).
- The trimmed full-wave offset is the standing current's ratio error through CM5, CM2, CM1 and CM6 (R15), which the trim cannot see.
