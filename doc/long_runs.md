# Long runs

Runs too long for CI are make targets. Each is recorded here with its result, whether it met its row or not.

| Target | Run | Netlist | Result |
|---|---|---|---|
| `make lobes-long` | lobes bench, tt, 300 fixed-seed mismatch samples, each trimmed | schematic | lobe asymmetry mean +/- 3 sigma 1.87 % (limit 2 %), met. Per-sample figures from -1.32 % to +1.82 %, sigma 0.54 %. Trim codes from -15 to +14 LSB, residual input current within +/-0.18 uA. |

The run used the design as committed with the 1/3 uA trim step and the ccii, rect_cell and mirror_bank of the same commit.

## Held-code runs

From the R_in-tracking DAC on, `make lobes-long CORNER=name SAMPLES=count` (tt and 300 by default) trims each sample at 27 C and 1.8 V, holds its code at the corner, and writes a summary to build/lobes_CORNER_SAMPLES.md. The summary gives the mean, the sigma and mean +/- 3 sigma of the asymmetry, the trimmed and untrimmed full-wave offsets and the input current at D, and a histogram of the codes.

| Target | Run | Netlist | Result |
|---|---|---|---|
| `make lobes-long CORNER=tt SAMPLES=10` | lobes bench, tt, 10 fixed-seed samples, code held | rect_cell and mirror_bank extracted, other cells schematic | A check of the target, so its rows are not judged on 10 samples. Asymmetry mean +/- 3 sigma -2.16 % to 2.56 %, trimmed full-wave offset -1.25 to 1.75 mV, untrimmed input current 1.49 uA sigma, codes from -10 to +5 LSB, none beyond the range. The 30-sample row at tt gives 2.09 %. |

The 300-sample runs at tt, ss_cold, ss_hot and ff_hot are made once the signal path has been resized.
