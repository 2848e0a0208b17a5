# mirror_bank: CM2 cascode bias window bounded by CM4 when cold

The first tracking stack for vcn2 was the same as vcn's, a replica of the CM2 cascode over an lvt diode. It put vcn2 at 1.24 V at ss_cold, 0.17 V above the window that keeps every CM2 device 50 mV out of triode.

## Cause

Sweeps of an ideal vcn2 at each corner (mirror_bank cells at +/-100 uA and at rest, CM2 mains of 90/2.5 um) gave these windows:

| Corner | vcn2 window (V) | Best margin (mV) |
|---|---|---|
| tt | 0.85 to 1.125 | 155 |
| ss_cold | 0.90 to 1.075 | 130 |
| ss_hot | 0.875 to 0.975 | 100 |
| ff_hot | 0.825 to 0.90 | 85 |
| fs | 0.90 to 1.175 | 173 |
| sf | 0.825 to 1.05 | 145 |

When hot the upper edge is set by CM2's input cascode at rest, which shares the Vgs of the CM2 mains, and it falls with the NMOS threshold. When cold it is set by CM2's output cascode to CM4 (M2HC) at the positive peak, whose drain sits on CM4's gate g4. g4 is a PMOS level, 0.43 V at the ss_cold peak, so this edge does not follow the NMOS threshold at all. The window therefore hardly moves with temperature, while a stack of NMOS diodes falls by 0.3 V from -40 C to 125 C.

## Fix

vcn2 comes from a single standard-Vt diode (MCN) at 10 uA, close to its zero-TC current density. At 2.85/4 um it sat at 0.89 V at tt, 0.91 V at ss_cold, 0.92 V at ss_hot, 0.88 V at ff_hot, 0.92 V at fs and 0.86 V at sf, inside every window above. The longer CM2 mains of mirror_bank-cm2-lobe-spread.md need about 25 mV more, so MCN became 2.5/4 um: 0.92, 0.93, 0.95, 0.91, 0.95 and 0.89 V at the same corners. The 60/3.75 um mains that followed need more again, and MCN is now 2.5/5 um. At ff_hot this leaves CM2's input cascode at rest and the mains at the peak with about the same margin (60 and 76 mV), so vcn2 has no room left to move there. vcn keeps the tracking stack, because the CM3 and CM6 windows follow the NMOS threshold.
