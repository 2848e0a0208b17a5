# rect_cell: MD4 out of saturation when hot

MD4 was a plain diode, so its Vsd was its Vsg. At 125 C its lvt threshold falls so far that the 1 uA of I2 flows with the gate at or above the source. Its Vsd was 16 mV at ff_hot and 124 mV at ss_hot, under the 4 kT/q (137 mV) that a diode in weak inversion needs to act as one. MD3 then idled at 0.63 uA and MD1 at 0.27 uA in the macro instead of about 0.1 uA, which made ff_hot the worst corner for the full-wave offset and the 10 mV incremental output. The block testbench did not show it, because it forced vrect to 0.9 V and n3 to 0.6 V.

MD4's drain now returns to its own net (vbd) through RLS1 and RLS2, two res_high_po units of 118/0.35 um in series. A third copy of I1 (MB5) is fed through them from vb, and a second unit of I2 (MB6) sinks it at vbd, so MD4 still carries exactly I2. The shift is about 0.23 V at every corner. In the macro MD4's Vsd is now 0.16 V at ff_hot and 0.38 V at ss_hot, and vbd stays 75 mV above MB4's Vdsat at ss_cold. MD2 needs no shift because its Vds stays at 0.21 V or more. MD1 now idles between 0.077 and 0.116 uA at every corner. MD3 still idles at 0.44 uA at ff_hot and 0.027 uA at ss_cold, because the Z copies and the DAC leave a net current at D at zero input, which rect_cell cannot remove.

The block testbench now loads s and n3 with the mirror bank's input diodes and the standing current, and holds vrect at its rest level in the macro.
