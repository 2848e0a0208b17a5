# mirror_bank: CM2 area does not narrow the lobe spread

CM2 is the one mirror that separates the full-wave lobes, so its copy error between the standing current and the 120 uA peak is the bank's part of the lobe asymmetry. With 90/2.5 um mains, 30 mismatch samples of the mirror_bank block testbench at ss_cold gave a sigma of 0.30 %, above the 0.25 % that the architecture's lobe budget gives each unshared pair (Budgets).

## Cause

Wider mains at the same length did not help, and they cost CM2's pole:

| CM2 mains (um) | Area (um2) | Lobe sigma, ss_cold | CM2 pole, ss_hot (MHz) |
|---|---|---|---|
| 90/2.5 | 225 | 0.302 % | 13.5 |
| 112.5/2.5 | 281 | 0.303 % | 11.4 |
| 120/2.5 | 300 | 0.303 % | 10.8 |
| 90/3.125 | 281 | 0.237 % | 10.6 |
| 72/3.125 | 225 | 0.230 % | 12.4 |
| 60/3.75 | 225 | 0.176 % | 11.4 |

At the peak the mains are in strong inversion, where a pair's current error is its threshold mismatch over its overdrive. Widening a device divides both by the same factor, so the error goes as 1/L alone, while the gate area on n3 sets the pole.

## Fix

The CM2 mains are 72/3.1 um, with the area and pole of the first size. Their larger Vdsat at the peak needs vcn2 about 25 mV higher, so MCN is 2.5/4 um. The 60/3.75 um mains were left 6 to 24 mV out of triode at the peak with that vcn2, and were not taken further.
