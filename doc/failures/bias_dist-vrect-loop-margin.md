# bias_dist: vrect buffer without a stability figure

The vrect buffer (MAreplica and MAlimit against MAfeedback, over MAdiode and MAoutput) is a unity-gain loop, but the whole loop closes inside bias_dist at the gate of MAfeedback, so the macro offered no wire at which a bench could break it. The stability bench showed the ccii loop alone.

MAfeedback's gate now reaches vrect through the 0 V source Vloop, and the 0 A source Iloop sits on the gate side. The stability bench drives Vloop and then Iloop, and the loop gain is combined from the voltage and current return ratios (R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics, 1975). Vloop is a wire and Iloop is left out when the block is drawn. The injection sees the real load of rect_cell and the wire loads, with the ccii loop closed.

| Corner | Margin (deg) | Unity gain (MHz) | DC loop gain |
|---|---|---|---|
| tt | 72.5 | 20.7 | 34.5 |
| ss_cold | 70.9 | 22.1 | 35.0 |
| ss_hot | 71.4 | 16.6 | 33.0 |
| ff_hot | 72.4 | 17.8 | 14.8 |

Each row is the worst of X currents of 0 and +/-100 uA. The voltage ratio alone reads about 8 deg optimistic, because the gate side of the break is not an open circuit at 20 MHz.
