# Enable pull-down rejected by the ss models

A 0.42/20 um nfet_01v8 for the weak enable pull-down stopped every ss run. The ss model bin for that size has a negative Pclm, which ngspice treats as fatal. The device is now 0.42/8 um. It still loses to the enable source in normal operation, and the enable node was 1.88 V in an ff_hot operating point.
