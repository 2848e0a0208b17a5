# ccii: no fold headroom at ff_hot (open)

At ff_hot the PMOS output gate rests only 0.26 V below vdd, because the low-Vt PMOS output has its lowest threshold there. The fold source MP4 and the fold cascode MP6 each need about 0.13 V to stay saturated at 125 C, even in weak inversion, so the output branch has no room and MP6 runs in triode. The bench shows the result at ff_hot: the loop gain at 1 MHz falls to 14 at zero input, Rx at DC rises to 20 ohm, beta falls to 0.9993 and x rests 2.6 mV above y (2.8 uA at z).

This is not fixed. The output branch of the fold must move off the PMOS gate level, for example by driving the PMOS output gate through a level shift or by a class-AB control whose PMOS drive node sits a Vgs above the gate. Raising the threshold of the PMOS output instead closes the class-AB stack at ss_cold, which is the reason the low-Vt device was chosen.
