# Long runs

Runs too long for CI are make targets. Each is recorded here with its result, whether it met its row or not.

| Target | Run | Netlist | Result |
|---|---|---|---|
| `make lobes-long` | lobes bench, tt, 300 fixed-seed mismatch samples, each trimmed | schematic | lobe asymmetry mean +/- 3 sigma 1.87 % (limit 2 %), met. Per-sample figures from -1.32 % to +1.82 %, sigma 0.54 %. Trim codes from -15 to +14 LSB, residual input current within +/-0.18 uA. |

The run used the design as committed with the 1/3 uA trim step and the ccii, rect_cell and mirror_bank of the same commit.
