# ccii: output cascode bias at 125 C

The output cascode line vcp came from the narrow diode MCP (W/L 0.75/1, 5 uA) in strong inversion. Its Vsg grows with temperature faster than that of the weak-inversion cascodes MPXC and MPZC, so at 125 C MPZ took 0.31 V and MPZC kept only 0.08 V at z = vdd - 0.40 V. With the new PMOS outputs the Z compliance error was 1.5 % at ss_hot and 1.7 % at ff_hot. A wider diode on its own lowered the drop across MPX too far at ss_cold, where alpha_p rose to 1.0042.

MCP is now a W/L 15/0.5 diode at about the density of MPXC near 100 uA, below the 54 kohm res_high_po RC. The drop across MPX and MPZ then follows RC and varies little with temperature (0.26 V at ff_hot and 0.28 V at ss_cold, at +100 mV input with z at vdd - 0.40 V). MPXC and MPZC were widened to 360 um. The Z compliance error at z = vdd - 0.40 V is now 0.95 % at ff_hot and 0.79 % at ss_hot.
