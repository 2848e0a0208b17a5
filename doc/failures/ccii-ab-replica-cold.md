# ccii: class-AB PMOS replica starved at ss_cold

The PMOS half of the class-AB control stacks Vsg(MPR), the 0.15 V replica of the RLS shift across RLR and the Vsg of MAP3 and MAP4 above the sink MB5. At ss_cold that left MB5 with 17 mV, the replica carried 1.1 uA instead of 4.4 uA and MAP1 and MAP2 carried nothing, so the loop ran on its NMOS half alone. The X quiescent current was still 31 uA, which is why the failure did not show in the macro figures.

The stack was given back room in three places. MAP1 to MAP4 now take their bodies on their own sources and were made wider and shorter (W/L 28 for MAP1 and MAP2, 18.4 for MAP3 and MAP4), so their Vsg carries no body effect. MB5 was widened to W/L 16 and gets its own diode MBD at the same density, so it saturates at about 0.1 V when cold. The AB loop bias (MB4 and MB10) now comes from a small Widlar source (MW1, MW2, RW), whose current rises with temperature. It gives 3.8 uA at ss_cold and 6.1 uA at ff_hot, which holds MB5 saturated when cold and the loop gain up when hot.

A version with the plain 5 uA bias from ib_ccii was simulated as well. It left MB5 with 39 mV at ss_cold and a negative-peak phase margin of 44.7 deg there, so the Widlar source was kept.

| Corner | X quiescent (uA) | MAP2 (uA) | MPR (uA) | Least bias margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt | 43.0 | 6.5 | 4.9 | 119 | 52.7 |
| ss_cold | 21.6 | 3.8 | 3.8 | 83 | 50.1 |
| ss_hot | 48.0 | 6.3 | 5.1 | 133 | 53.0 |
| ff_hot | 80.6 | 8.1 | 6.1 | 79 | 58.5 |

The figures come from the ccii block testbench. The least bias margin is |Vds| - |Vdsat| over every bias device at rest, and leaves out MAP1, MAP3, MAN2 and MAN4, which are the source halves of split devices, and the branch mirror (see ccii-fold-cascode-offset.md). At the crossings (ss at -40 C with low resistors, ff at 125 C and 1.71 V, ff at -40 C and 1.89 V, sf and fs at 27 C) the least bias margin is 72 mV.
