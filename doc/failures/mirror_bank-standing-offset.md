# mirror_bank: standing current's ratio error at fw

The full-wave output carries the standing current I_S through CM5, CM2 and CM1, less the CM6 sink. The trim cannot see the ratio errors of this path, so they reach the full-wave offset directly. Over 30 mismatch samples of the mirror_bank testbench at tt, the standing current at fw had a sigma of 0.45 uA with the first sizes.

The sigma is now 0.38 uA. CM1 mains went from 100/1 to 120/1.2 um, CM2 mains from 36/4 to 90/2.5 um, and the CM5 and CM6 units doubled in area at the same W/L. Quadrupling each group in turn showed that CM1 and CM2 give most of the error. CM5 and CM6 were not made larger than twice their first area, because four times the area more than doubled the bank's wake-up time.

The error was not halved. In weak inversion a mirror's current error is gm times its threshold mismatch, and its pole is gm over its gate capacitance. At a fixed pole the area therefore grows with the current, and the current error only falls as the square root of the standing current. CM1 is already at 11 MHz at ff_hot and CM2 at 13 MHz at ss_hot, so halving the error would need a quarter of the standing current with the mirror areas cut to match, which changes the bias of the whole bank.

## Standard-Vt CM1

The follower-driven CM1 of mirror_bank-cascode-bias-hot.md has standard-Vt mains of 60/2 um. They match better than the lvt mains (8.3 against 15.4 mV um) and run in stronger inversion, and their input cascode no longer leaves M1IN at another Vsd than its copies when hot. Over 30 mismatch samples of the mirror_bank block testbench at ss_cold the standing current at fw now has a sigma of 0.36 uA, against 0.44 uA with the lvt CM1. In the macro, fw_offset_trimmed over 30 samples at ss_cold is 1.24 mV (mean +/- 3 sigma, lobes bench, extracted core), against 2.02 mV before.
