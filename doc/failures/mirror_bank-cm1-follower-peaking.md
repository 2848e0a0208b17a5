# mirror_bank: peaking in the CM1 loop with the gate follower

Once the CM1 gate line g1 was driven from s by the follower M1G, the transfer from s to fw peaked by 11.8 dB at tt, 12.8 dB at ss_cold and 9.6 dB at ff_hot (mirror_bank block testbench, schematic).

## Cause

The CM1 loop now has two poles of similar frequency. s is a high-impedance node, so its pole, set by the gm of the mains over the capacitance on s, is the loop's dominant pole and its unity-gain frequency. The follower drives the 360 um2 of main gates on g1 through its own 1/gm, which gives the second pole. With the mains' gate capacitance gone from s, the unity-gain frequency rose to about that of the follower's pole, so the loop had little phase margin.

A follower at 100 uA instead of 50 uA still peaked by 2.3 dB at ss_cold with a small load on s, and it costs 50 uA more.

## Fix

An lvt NMOS capacitor (MCS, 50/4 um in four fingers, about 1.7 pF) on s lowers the loop's unity-gain frequency to under half the follower's pole. The mirror_bank block testbench then gives:

| Corner | Peaking s to fw (dB) | CM1 pole, schematic (MHz) | CM1 pole, extracted (MHz) |
|---|---|---|---|
| tt | 0.38 | 17.0 | 15.5 |
| ss_cold | 0.52 | 19.8 | 17.9 |
| ss_hot | 0.20 | 13.8 | 12.6 |
| ff_hot | 0.23 | 14.4 | 13.1 |

A 60/4 um capacitor brings the peaking under 0.24 dB, but it takes the extracted pole to about 11 MHz when hot.
