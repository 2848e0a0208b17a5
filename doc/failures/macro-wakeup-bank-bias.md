# Whole macro: wake-up held back by the mirror bank's cascode bias

With the first cuts of every block, the macro took 2.4 to 2.6 us to settle after pd fell, against 2 us. The bias lines returned within 0.3 us, but s and n3 stayed near vdd for about 1.5 us more and D was driven to the rail. The cascode gate lines of the mirror bank carry the gates of many 300 um wide cascodes and were charged by 2.5 uA. The bank's cascode bias now runs at 10 uA and its NMOS cascodes are half as wide, and the macro settles in 0.77 us at tt (wakeup bench, schematic).
