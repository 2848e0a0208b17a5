# ccii: phase margin at the current peaks

With 40 um2 NMOS output devices against 240 um2 of PMOS, the loop gain at 1 MHz was 22 at zero input, 59 at +100 mV and 103 at -100 mV, and the phase margin at -100 mV was -23 deg. Near a peak one side of the floating class-AB pair is almost off, so the signal current of both fold branches lands on a single output gate. The gate with the smaller capacitance then sets a crossover near 80 MHz, above the fold, mirror and x-node poles.

The NMOS devices were raised to 200 um2 so that both gates carry about the same capacitance, Iq was raised to about 50 uA, and the 2 pF MIM capacitor CC ties the two gates together above the corner of the pair. The input pair was shortened to 1.5 um to take capacitance off x. At tt the three margins were then 65, 60 and 60 deg. The positive peak at ss_cold stayed the weakest case (47 deg), because the input pair and the PMOS output run in weak inversion and gain the most when cold. CC is now 6 pF, and the ss_cold margins are covered in ccii-gain-spread.md.
