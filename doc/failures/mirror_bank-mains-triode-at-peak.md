# Mirror devices in triode at the peak current

The first sizing used 80/0.5 um NMOS cascodes, 200/0.5 um PMOS cascodes and bias levels that left about 0.14 V across the mirror devices at rest. At 120 uA the cascodes' gate-source voltages rose enough to push the CM1, CM2 and CM4 devices into deep triode. Drain-induced barrier lowering in the cascodes then left a few millivolts between input and output drain nodes, and in triode that gave ratio errors of 1 to 5 %. At tt the fw gains were 1.023 and 1.012, the hwp gain was 0.95 and hwn leaked 8.3 uA in the positive lobe.

The fix was 300/1 um NMOS cascodes, 300/0.5 um PMOS cascodes and longer bias diodes (MCN 2/12 um, MCP 2/1.5 um). This holds the mirror devices near 0.2 V (PMOS) and 0.3 V (NMOS) at rest. At tt the fw gains are now 1.005 and 1.003, the hwp gain is 0.993 and the hwn leakage is 1.6 uA. The second cut resized the cascodes and bias diodes again for wake-up and for CM1 when hot, and those notes give the present sizes.
