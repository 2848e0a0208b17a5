# ccii: phase margin at ss_cold with M1's gate on x

The stability bench opened the ccii loop with a 1 TH inductor from x to xs and drove xs from an ideal source. At AC, x then no longer carried the gate of the sense input M1 (nfet_01v8_lvt, 60/1 um), which the top level ties to x. At ss_cold with +100 mV in, that break read 46.34 deg, while a series voltage source and a shunt current source at the same break, combined by Middlebrook's formula, read 42.78 deg at 46.1 MHz against the 45 deg of loop_stability. The other locked corners kept 55.8 deg or more.

## Cause

The loop crosses highest at ss_cold at the positive peak, because the input pair and the PMOS output run near weak inversion when cold and the output's gain into R_in grows with its current. There the poles behind the dominant gate node cost about 47 deg. 100 fF added to each node of the ccii in turn (ss_cold, +100 mV), weighed against the capacitance that the devices put on the node, gives the largest shares to the PMOS cascode's source px (about 950 fF at a few hundred ohms), on x (M1's gate, the output cascodes' drains and R_in), and on the fold nodes, which carry only 7 uA of branch current when cold. Changing CC by -1 to +2 pF or CLS by -2 to +3 pF moves the margin by less than 0.2 deg, because pgate, ngate and pa move together at the crossover.

## Fix

CM (MIM, 10 x 10 um, 200 fF) in series with RM (res_high_po, 0.35 x 14.2 um, 15 kohm) runs from x to pgate. The Miller current grows with the output stage's gain, so the crossover falls most where the margin was thinnest, and RM puts the zero near 50 MHz. Neither carries DC current, so every operating point, every DC figure and every mismatch sample is unchanged.

## Attempts

Each line is the ccii loop by double injection in the macro stability bench at ss_cold (worst of 0 and +/-100 mV), with rect_cell and mirror_bank extracted. The loop gain at 1 MHz is the least at ff_hot, where it is lowest.

| Change | Margin at ss_cold (deg) | Loop gain at 1 MHz, ff_hot | Finding |
|---|---|---|---|
| none | 42.78 | 22.7 | misses 45 deg |
| 100, 200 or 400 fF from bot_l (MN7's drain) to vss | 46.8, 50.7, 58.1 | 22.7 | left out: the branch mirror's cascoded input loop resonates, and its current gain peaks at 25 at 238 MHz (100 fF) and 3.8 at 150 MHz (400 fF), against 1.17 at 283 MHz without it |
| 1 pF from pgate to vdd | 49.0 | 20.3 | left out: lowers the crossover at every corner alike |
| input pair, MPX, MPZ, MPXC, MPZC, MNX, MNZ, MNXC and MNZC in 2 to 8 fingers, with 2 pF on vcp and 1 pF on vcn | 47.5 | 22.4 | left out: a smaller margin, spread over ten devices whose drawn fingers are not fixed yet |
| CM 200 fF with RM 15 kohm from x to pgate | 49.6 | 21.1 | kept |

Four fingers on the input pair and the fold sources gave 48.9 deg, but only because the kit's pfet_01v8 fold sources carry 6 % more current at that finger count, which raised the branch current by 26 % and lowered the X quiescent current by 20 %. That moves the offset, the saturation margins and the held-code drift, so it was not taken.

## Results

The stability bench on the Miller network reads 49.62 deg at ss_cold (+100 mV, unity at 42.1 MHz), 59.16 deg at tt, 60.80 deg at ss_hot and 64.00 deg at ff_hot. At the crossings of make crossings the least is 51.99 deg (ss, -40 C, nominal passives), and in the ccii testbench 55.8 deg, with a loop gain at 1 MHz of 20.9 or more.

CM and RM take mismatch draws of their own, which shifts the draw of every device after them, so each seed of the mismatch rows gives another sample than before. In the whole sign-off of commit 9905946 the lobe asymmetry at tt reads -1.41 % (-1.25 % before) and the held-code figure at ss_cold -1.92 % (-1.73 %). The lobes bench on the earlier ccii with CM and RM tied to vss, which makes the same draws without the network, repeats the new tt figures to every printed digit, so the moves are those of a 30-sample estimate and not of the circuit. Over 300 samples at ss_cold the held-code figure is -1.80 to 1.43 % (-1.81 to 1.48 % before).
