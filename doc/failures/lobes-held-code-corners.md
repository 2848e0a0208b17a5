# lobes: held-code rows miss at the corners

Each sample is trimmed at 27 C and 1.8 V on its own process and keeps its code at the corner. With the DAC that follows R_in, the reworked ccii and bias_dist, and rect_cell and mirror_bank extracted, 30 samples gave:

| Corner | Lobe asymmetry, mean +/- 3 sigma (%) | Trimmed full-wave offset, mean + 3 sigma (mV) | Input current left at the held code, mean and sigma (uA) |
|---|---|---|---|
| tt | -1.88 to 2.24 | 2.147 | 0.02, 0.104 |
| ss_cold | -2.49 to 2.11 | 2.647 | 0.02, 0.201 |
| ss_hot | -2.38 to 1.91 | 2.322 | -0.06, 0.175 |
| ff_hot | -1.71 to 1.91 | 2.261 | 0.13, 0.208 |

On the schematics, before the ccii rework, the asymmetry was 1.56 %, 2.38 %, 1.91 % and 1.78 %. The first DAC, with its flat unit current, gave 2.04 % at tt with the drawn cells, so the locked row at tt misses with either DAC. Between two netlists of the new DAC that differed only in the DAC's own mismatch draw, the tt figure moved between 1.93 % and 2.09 %.

The held codes keep their correction. The change of the input current from 27 C to the corner has a slope of 0.003 uA a code or less against the code at ss_hot and ff_hot, and 0.010 uA a code at ss_cold, against an LSB of 0.3 uA. With the flat DAC the slope would have been the LSB's own change with R_in, 0.03 to 0.06 uA a code. At ff_hot the asymmetry fell from 2.71 % with the flat DAC to 1.91 %.

What remains lies outside the DAC, so these rows are not fixed here:
- The input current at the corner drifts by 0.14 to 0.17 uA sigma from sample to sample whatever the code, and at ff_hot every sample also keeps 0.14 uA on average. This comes from the ccii's offset and zero-input Z current (the design review, Review of the first cut, R14), and adds up to 0.5 % sigma to the asymmetry.
- At ss_cold and tt the lobe asymmetry keeps 0.6 % sigma that does not follow the input current, which is the unshared mirror path (R11).
- The trimmed full-wave offset is the standing current's ratio error through CM5, CM2, CM1 and CM6 (R15), which the trim cannot see.

## After the signal-path and Z-copy repairs

With CM2 standard-Vt, MPX and MPZ at 550 um2 and both cells extracted, the locked row at tt is met again (1.80 % over its 30 samples, 1.81 % over 300). The held-code rows still miss at the other corners: over the long runs the asymmetry reaches 2.41 % at ss_cold (300 samples), 2.23 % at ss_hot and 2.39 % at ff_hot (100 samples each), and the trimmed full-wave offset 2.10 mV at ss_cold and 2.04 mV at ff_hot (doc/long_runs.md). At ss_cold and ff_hot the residual current at the held code spreads to 0.20 and 0.21 uA sigma, against 0.09 uA at tt, and it moves the asymmetry by about 3 % a uA. A lower temperature drift of the ccii's own offset, or a trim at two temperatures, is what these rows still need.
