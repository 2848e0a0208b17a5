# mirror_bank: CM1 saturation when hot, attempt with standard-Vt mains

Standard-Vt CM1 mains, worked through the ss_cold stack. They would give the room when hot, but s would fall by about 0.25 V at ss_cold, where MD1 and MD3 keep only 130 mV at rest.

This attempt was worked by hand from the headroom bench's operating points at ss_cold, not simulated. The cause and the other attempts are in mirror_bank-cascode-bias-hot.md.
