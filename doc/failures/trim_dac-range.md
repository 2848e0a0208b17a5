# Lobe asymmetry: trim range too narrow for the untrimmed offset

The lobes bench gave 2.46 % (mean +/- 3 sigma over 30 samples at tt, schematic) against 2 %. Two samples needed more than the 3.75 uA full scale of a 0.25 uA LSB and were left with 0.8 uA and 1.1 uA of input current, which alone gave them -1.4 % and -3.1 %. The other 28 samples gave 1.69 %. The untrimmed offset came out at 1.8 uA sigma (7.2 LSB) instead of the 1.2 uA planned, from the ccii's input pair, its fold sources and mirror, and the quiescent mismatch of the X and Z devices.

Two fixes were tried, each with one lobes run at tt:
- The ccii input pair was made four times larger (L 2 um, W 120 um). Its extra capacitance took the phase margin at ss_cold down to 33 deg, so it was reverted.
- The DAC reference now has three unit fingers instead of four, so one LSB is 1/3 uA and the full scale is +/-5 uA. Every sample now trims inside the range, and the row gives 1.70 %. The coarser step leaves up to 0.17 uA of input current, which the budget carries.
