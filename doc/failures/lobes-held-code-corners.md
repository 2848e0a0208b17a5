# lobes: held-code rows miss at the corners

Each sample is trimmed at 27 C and 1.8 V on its own process and keeps its code at the corner. With the DAC that follows R_in, 30 samples with rect_cell and mirror_bank extracted gave:

| Corner | Lobe asymmetry, mean +/- 3 sigma (%) | Trimmed full-wave offset, mean + 3 sigma (mV) | Input current left at the held code, mean and sigma (uA) |
|---|---|---|---|
| tt | -1.89 to 2.09 | 2.010 | 0.01, 0.100 |
| ss_cold | -2.92 to 2.47 | 2.521 | -0.07, 0.135 |
| ss_hot | -2.42 to 1.87 | 2.235 | -0.02, 0.192 |
| ff_hot | -1.15 to 2.01 | 2.184 | 0.30, 0.139 |

On the schematics the asymmetry was 1.56 %, 2.38 %, 1.91 % and 1.78 %, so the drawn cells add spread of their own. The first DAC, with its flat unit current, gives 2.04 % at tt with the drawn cells, so the locked row at tt misses with either DAC. Between the two DAC netlists only the DAC's own mismatch draw differs, and the tt figure moved between 1.93 % and 2.09 % with it.

The held codes keep their correction. The change of the input current from 27 C to the corner has a slope of at most 0.004 uA a code against the code, so the DAC follows R_in to about 1 %. At ff_hot the asymmetry fell from 2.71 % with the flat DAC to 2.01 %.

What remains lies outside the DAC, so these rows are not fixed here:
- At ss_cold the lobe asymmetry has 0.90 % sigma that does not follow the input current left after trim. This is the unshared mirror path when cold (the design review, Review of the first cut, R11).
- At ss_hot the input current drifts by 0.15 uA sigma from sample to sample whatever the code, which adds about 0.5 % sigma to the asymmetry. At ff_hot every sample also keeps about 0.28 uA whatever its code, which is the ccii's zero-input Z current (R14).
- The trimmed full-wave offset is the standing current's ratio error through CM5, CM2, CM1 and CM6 (R15), which the trim cannot see.
