# Peaking in the CM1 cascoded diode

With 600/1 um PMOS cascodes, the transfer from s to fw peaked by 4.6 dB at tt and by 6.3 dB at ss_cold. The input cascode sits inside the diode loop of CM1, so the gate capacitance of the large cascode on node x1 formed a second pole close to the pole at s. Cutting the cascodes to 300/0.5 um removed the peaking (below 0.02 dB at every corner that was run), with the pole at 68 MHz at tt.
