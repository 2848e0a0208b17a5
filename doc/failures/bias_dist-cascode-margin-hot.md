# bias_dist: output mirror bottoms at the triode edge when hot

The NMOS units under the output cascodes (XMR, XMNccii, XMNbank, XMNmaster, XMNdac, XMNloop_n, XMNreplica) kept only 0.2 to 7.6 mV of saturation margin at ff_hot and 23 to 28 mV at ss_cold. Each lvt cascode had its gate on the unit gate line ibias, so the unit's Vds was the standard-Vt Vgs less the lvt Vgs, about 0.3 V. The unit's Vdsat is also 0.3 V at ff_hot, because a 1/8 um unit at 1 uA is in strong inversion. Every unit sat at the same Vds, so the copies still matched, but any cascode mismatch moved a unit across the edge.

## Fix

The cascodes take their gate from a leg of their own, vcasc. Four PMOS units on pmos_gate feed 4 uA into a diode-connected lvt replica of the cascodes (MCtop, 32/0.5 um, a quarter of their density) over a standard-Vt device of half a unit's length with its gate on vcasc (MCbottom, 1/4 um). MCbottom runs at the edge of saturation, so its Vds follows the units' Vdsat in strong inversion, 0.33 V at ss_cold and 0.43 V at ff_hot, and the units keep 116 to 127 mV. The low end is held by ib_bank, which sits at 0.46 V at ss_cold, where its cascode keeps 81 mV.

A leg fed from the PMOS master would close the loop of bias_dist-cascode-loop.md again if the master's own sink were cascoded from vcasc, because the leg's current would then need vcasc to flow. The master's five units (XMNmaster) therefore have no cascode and sink straight from pmos_gate, at 0.48 to 0.94 V, and only ibias starts the block. Their current rises by under 1 % with the higher Vds, which the PMOS outputs follow.

The receiver currents of the NMOS outputs are unchanged within 0.1 %, the PMOS outputs rise by about 1 %, and the block draws 4 uA more (20.1 uA at tt, bias_dist block testbench). In the macro (operating points of the headroom bench's deck at zero input and +/-100 mV, extracted core, commit 35dbeca), the least abs(Vds) - abs(Vdsat) of the devices that carry current is:

| Device group | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NMOS units (XMR, XMN...) | 127 mV | 124 mV | 116 mV | 125 mV |
| NMOS output cascodes (XMNC...) | 211 mV | 76 mV | 157 mV | 376 mV |
| MCbottom | 93 mV | 100 mV | 85 mV | 91 mV |
| every other device | 372 mV | 102 mV | 269 mV | 97 mV |

The inverter's PMOS (XMIp) is on with no load, in triode by construction, and the power-down switches are off.
