# mirror_bank: mains in triode at the peak, and no room for CM1 when hot

At +/-100 mV every mirror carries about 120 uA, six times its standing current. Each cascode's gate was fixed, so its Vgs rose with the current and took the drain voltage of its main. The CM1 mains ran in triode at every corner (Vds 0.16 V against Vdsat 0.22 V at tt) and the CM2 mains sat 96 to 150 mV inside triode. At ff_hot the vcp1 stack, led by a wide lvt diode, left the CM1 mains only 5 mV out of triode even at rest.

Each cascode gate now comes from a stack that follows its own mirror over corners. Sweeps of ideal bias levels at each corner gave the window that keeps every main and cascode 50 mV out of triode, and the stacks were sized to fall inside it. The NMOS cascodes of CM3 and CM6 take vcn and those of CM2 take vcn2. Both come from one 20/2 diode in moderate inversion (MCN) with RCN2 and RCN above it, so they follow the NMOS threshold with a weaker temperature slope than a weakly inverted diode. CM4's vcp comes from a 2/3 diode at 5 uA. CM1's vcp1 is a replica of its cascode at the cascode's density with 0.32 V of res_high_po (RCP) above it. A resistor is used because the CM1 window moves with temperature but hardly with process, while an lvt diode moved 0.2 V between ss_hot and ff_hot. CM2's mains are now 90/2.5 um with 300/0.5 um cascodes, so their Vdsat at the peak is lower.

Least abs(Vds) - abs(Vdsat) of each mirror over zero input and +/-100 mV, from the headroom bench:

| Mirror | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CM1 | 59 mV | 139 mV | -29 mV | -81 mV |
| CM2 | 102 mV | 141 mV | 19 mV | 29 mV |
| CM3 | 134 mV | 197 mV | 66 mV | 51 mV |
| CM4 | 207 mV | 176 mV | 156 mV | 242 mV |
| CM6 | 193 mV | 251 mV | 71 mV | 111 mV |

CM1 still fails when hot, and no bias level can fix it. Its input cascode sits between the mains' drain and their gate, so main and cascode share the mains' Vsg. The mains must then have a Vsg of at least the peak Vdsat of the main, plus the rest Vdsat of the cascode, plus the cascode's rise in Vsg up to the peak, plus 100 mV. That is about 0.45 V, and the lvt mains give 0.29 V at ff_hot and 0.44 V at ss_hot. Standard-Vt mains would give the room when hot but would lift s by about 0.25 V at ss_cold, where the stack down to n3 has no room left. A fix needs a change of architecture, for example an input branch without a cascode and output cascodes biased from s.

CM2 was 19 mV out of triode at ss_hot and 29 mV at ff_hot, and it had the same limit as CM1 in a milder form: its input cascode M2INC kept only 20 to 30 mV at rest when hot, and raising vcn2 for the mains at the peak took it from the cascode. The CM2 mains are now standard-Vt nfet_01v8 at the same 90/2.5 um. Their higher Vgs at rest leaves M2INC 90 mV or more at every corner, so vcn2 could be raised (RCN 7.5 um, RCN2 29 um) until the mains keep 58 mV at the ff_hot peak. ss_cold still closes, because MD1 and MD3 keep 130 mV at rest there. The standard-Vt device also matches better (4.7 against 7.7 mV um), which helps the lobes and the standing current.

## CM1, three attempts and the fix

CM1 stayed out of reach of the 50 mV row when hot through three attempts, each with its own record: mirror_bank-cm1-attempt-bias-stacks.md, mirror_bank-cm1-attempt-standard-vt.md and mirror_bank-cm1-attempt-no-input-cascode.md.

The fix takes the input cascode's room away from the mains' own Vsg. The CM1 mains are now standard-Vt pfet_01v8 devices of 60/2 um, and their gate line g1 is driven from s by a wide lvt NMOS follower (M1G, 200/0.5 um) at 50 uA. s then rests one follower Vgs above g1, so the room of the input stack is the mains' Vsg less the follower's Vgs. Both thresholds fall when hot, so that room stays between 0.49 and 0.61 V at every corner, where the lvt mains gave 0.27 to 0.72 V. The CM1 cascode gate vcp1 hangs one resistor drop (R1G, 0.13 to 0.15 V) below g1, so x1 follows the mains' Vsg up to the peak and the mains keep their margin there. The follower also takes the mains' gate capacitance off s, so CM1's pole rises. An lvt NMOS capacitor on s (MCS) keeps the follower's pole out of the CM1 loop (mirror_bank-cm1-follower-peaking.md).

The NMOS cascode gates no longer hang on resistors. vcn, for CM3 and CM6, is a replica of their cascode at its own density over a wide lvt diode, so it follows the cascodes' Vgs and the falling room of CM3 in when hot. vcn2, for CM2, is a diode near its zero-TC current density (mirror_bank-cm2-cascode-window.md).

Least abs(Vds) - abs(Vdsat) of each mirror over zero input and +/-100 mV, from the headroom bench on the extracted core, with the CM2 mains of mirror_bank-cm2-lobe-spread.md:

| Mirror | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CM1, its follower and sinks | 79 mV | 63 mV | 89 mV | 75 mV |
| CM2 | 78 mV | 79 mV | 105 mV | 72 mV |
| CM3 | 91 mV | 95 mV | 69 mV | 78 mV |
| CM4 | 207 mV | 176 mV | 155 mV | 243 mV |
| CM6 | 92 mV | 95 mV | 74 mV | 87 mV |

At the crossings the least bank margin is 57 mV (CM1 at ss_hot with low passives), and 72 mV at ff_hot with high passives, where the resistor-biased cascodes had fallen to -3 mV.
