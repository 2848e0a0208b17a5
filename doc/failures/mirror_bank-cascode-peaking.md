# Peaking in the CM1 cascoded diode

With 600/1 um PMOS cascodes, the transfer from s to fw peaked by 4.6 dB at tt and by 6.3 dB at ss_cold. The input cascode sits inside the diode loop of CM1, so the gate capacitance of the large cascode on node x1 formed a second pole close to the pole at s. The loop peaks once the pole at x1 falls below about twice the pole at s. Cutting the cascodes to 300/0.5 um removed the peaking (below 0.02 dB at every corner that was run), with the pole at 68 MHz at tt.

The second cut needed longer CM1 cascodes against barrier lowering when hot (see the note on the CM1 input cascode), so the peaking returned. With the 100/1 um lvt mains it was 5.9 dB at ss_cold for 600/1 um cascodes, 1.4 dB for 420/0.7 um and 0.86 dB for 390/0.65 um, which is the size used. At tt it is 0.29 dB and at the hot corners under 0.03 dB.
