# rect_cell: idle current ten times high at ff_hot

With MD3 and MD4 at the lvt PMOS minimum length (0.35 um), the loop's idle current was 0.14 uA at tt but 1.0 uA at ff_hot. MD4 is a diode at a small Vsd while MD3 sits across D and n3, and at 125 C on the fast corner the short device's drain-induced barrier lowering broke the translinear balance. The full-wave floor 2 Iq R_o then took the trimmed offset to 2.5 mV and rounded the 10 mV incremental output down to 4.6 mV at ff_hot (whole sign-off, schematic). MD3 and MD4 are now 0.6 um long at the same W/L, and the idle current at ff_hot is 0.35 uA (rect_cell block testbench). Lengthening MD1 and MD2 to 0.5 um moved it by under 10 % and added gate capacitance at D, so they stay at 0.15 um.
