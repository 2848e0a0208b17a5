# ccii: no fold headroom at ff_hot

At ff_hot the PMOS output gate rested only 0.26 V below vdd, because the low-Vt PMOS output has its lowest threshold there. The fold source MP4 and the fold cascode MP6 each need about 0.13 V to stay saturated at 125 C, even in weak inversion, so the output branch had no room and MP6 ran in triode. The bench showed the result at ff_hot: the loop gain at 1 MHz fell to 14 at zero input, Rx at DC rose to 20 ohm, beta fell to 0.9993 and x rested 2.6 mV above y (2.8 uA at z).

The fold no longer drives the output gates directly. MP6 and the class-AB pair now meet at node pa, and the PMOS gate line pgate sits 0.15 V above it. MLS1 pushes 1 uA through the 150 kohm RLS from pgate into pa, and the 5 pF CLS bypasses RLS above 200 kHz. MLS2 puts the same 1 uA into the mirror diode, so the branch mirror returns it and the branches stay balanced. RLR carries the 0.15 V drop into the replica loop (30 kohm at 5 uA) so that Iq is unchanged. At ff_hot MP6 now has 0.33 V at zero input and 0.24 V at the negative peak, the loop gain at 1 MHz is 20.8, Rx at DC is 2.8 ohm and the zero-input z current is 0.31 uA.

The shift costs room for the class-AB pair at ss_cold, where pa sits only 0.18 V above ngate at zero input and 0.10 V at the positive peak. The low-Vt NMOS outputs (MNX, MNZ) were chosen to give that room back. A 0.10 V shift was tried as well. It raised the supply current at ff_hot from 244 to 256 uA and lost 2 deg of phase margin at ss_cold and the last of the Z compliance margin at ff_hot, so 0.15 V was kept.
