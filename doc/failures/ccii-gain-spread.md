# ccii: loop gain spread between ss_cold and ff_hot

The loop gain at 1 MHz is about twice as high at ss_cold as at ff_hot, because the input pair and the outputs run near weak inversion, where gm scales with 1/T. Raising the tail to 60 uA to reach a loop gain of 20 at ff_hot brought the phase margin at ss_cold down to 22 to 29 deg. A larger CC (6 pF) or wider NMOS output cascodes changed the negative-peak margin by about a degree.

The margin at ss_cold was gained from the non-dominant poles instead. The branch mirror MN7 and MN8 was cut from W/L 8/1 to 4/0.5 to raise the mirror pole, the class-AB PMOS pair MAP1 and MAP2 was narrowed from 16 to 3.5 um, and the input pair was shortened to 1 um, which lifts the loop gain without a loss of margin. A wider input pair (90 um) cost about 4 deg at ss_cold. Iq was raised slightly, since Iq lifts the zero-input loop gain more than the gain at the peaks. The tail is now 38 uA. At ss_cold the worst margin is 51.5 deg (positive peak), while the loop gain at ff_hot is 20.8.

## After the quiescent-current rework

With part of the class-AB replica current taken from ib_ccii (ccii-quiescent-temperature-slope.md), Iq no longer rises as steeply with temperature, and the zero-input loop gain at sf falls with it. At commit 06c8746 the macro stability testbench gives a loop gain at 1 MHz of 19.2 at sf with zero input (20.4 before), with Iq at 29.8 uA in the ccii testbench, and 20.6 at the positive peak at ff_hot. A higher Iq (MPR and MNR about 6 % narrower) gave 20.0 at sf in the macro and took the margin at ss_cold from 46.4 to 45.9 deg, and 11 % narrower gave 21.9 at sf and 46.4 deg at ss_cold in the ccii testbench (47.3 deg before). The sf crossing is therefore left just under 20, so that the locked margin at ss_cold keeps its degree.
