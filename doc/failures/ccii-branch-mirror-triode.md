# ccii: branch mirror in triode

The branch mirror MN7 and MN8 (W/L 4/0.5, 2 um2) ran at the edge of triode under its cascodes MN9 and MN10, 39 and 41 mV inside it at ff_hot with -100 mV in. A mirror that changes region with temperature changes its ratio, so the zero-input Z current moved from 0.116 uA at ff and 27 C to 0.222 uA at ff_hot, a drift that a code trimmed at 27 C cannot remove. The architecture asks for every current-carrying device of the ccii to keep 50 mV of Vds above Vdsat at every corner.

## Cause

The diode MCN2 set the cascode line vbn2 so that only about 0.11 V stayed across the mirror. A higher vbn2 alone was tried before and raised the zero-input Z current at ff_hot to 0.39 uA (ccii-fold-cascode-offset.md), and it did so again here: with the mirror saturated, 0.55 uA flowed into z at ff_hot. The fold cascodes MP5 and MP6 see very different drains. MP5 ends at the mirror diode (0.54 to 0.66 V) and MP6 at pa (0.84 to 1.40 V), so barrier lowering gives them Vsg values up to 21 mV apart at ff_hot. The fold sources MP3 and MP4 turn that into about 0.15 uA of branch imbalance, which the loop cancels with an input offset. In triode the mirror's own imbalance happened to oppose it.

The room under ngate limits the mirror. At ff, 125 C and 1.71 V the mirror and MN10 share about 0.15 V above their Vdsat values at +100 mV in. A W/L of 4 (8/2) put the mirror 108 mV inside triode there, so the mirror needs a W/L near 30. A larger mirror gate lowers the mirror pole, which the loop feels directly: W/L 30/1.5 (45 um2) saturated everything but cost 14 deg of phase margin at tt and at ss_cold in the ccii testbench.

## Fix

| Device | Before | Now |
|---|---|---|
| MN7, MN8 | 4/0.5, triode edge | 12/0.4, saturated |
| MN9, MN10 | 12/0.5 | 16/0.5 |
| MCN2 | 1.2/1 | 0.6/1 |
| MP5, MP6 | 36/0.75 | 24/0.5 |
| MCP2 | 16.5/0.75 | 11/0.5 |
| MP5B | none | 8/0.5, lvt, gate on vbp_ab |

MP5B sits between MP5 and the mirror diode with its gate on vbp_ab, the gate line of the class-AB pair, and its body on its source. It holds the drain of MP5 one lvt Vsg above vbp_ab, which is how the pair holds pa, so both fold cascodes see nearly the same Vsd at every corner and the fold sources stay balanced. With their drains matched, the cascodes no longer need the 0.75 um length, and the shorter devices give back the phase margin that the larger mirror takes. MP5B is narrow because a wider device lowers the drain of MP5 below pa when hot and leaves MP5B itself under 50 mV at ss_cold.

## Results

Figures come from a ccii deck with z held at 0.9 V, zero input and +/-100 mV through the 1 kohm source, at commit 06c8746 against 38c41ae (schematic). The margin is the least abs(Vds) - abs(Vdsat) of MN7 and MN8 over the three inputs.

| Corner | Zero-input Z current before (uA) | Now (uA) | MN7, MN8 margin before (mV) | Now (mV) |
|---|---|---|---|---|
| tt | 0.063 | -0.023 | -6 | 126 |
| ss_cold | -0.010 | -0.033 | 23 | 138 |
| ss_hot | 0.022 | -0.032 | -19 | 157 |
| ff_hot | 0.222 | -0.033 | -40 | 115 |
| ss, -40 C, 1.71 V, nominal passives | -0.002 | -0.035 | 24 | 139 |
| ff, 125 C, 1.71 V | 0.029 | -0.060 | -45 | 112 |
| ff, -40 C, 1.89 V | 0.065 | -0.014 | 1 | 102 |
| sf, 27 C | -0.071 | -0.052 | -22 | 108 |
| fs, 27 C | 0.157 | 0.000 | 10 | 145 |

The zero-input Z current now stays within 0.06 uA at every corner and crossing, and within 0.011 uA between 27 C and 125 C at ff. In the macro headroom testbench MD3 idles at 0.212 uA at ff_hot (0.369 uA before), 0.090 uA at tt, 0.042 uA at ss_cold and 0.099 uA at ss_hot.

The fold cascodes lose some room at the hot crossings. MP6 keeps 60 mV at ff_hot, but at ff, 125 C and 1.71 V it has 28 mV and MP5 47 mV (56 mV for MP6 before), and at ff_hot with high passives MP6 has 17 mV and MP5 38 mV (32 mV for MP6 before). The lower quiescent current when hot (ccii-quiescent-temperature-slope.md) raises pgate and pa, and the shorter cascodes need a little more Vsd.
