# trim_dac: full scale of 4 sigma against the trim step

With 15 steps of each sign, the full scale is 15 LSB, so the range and the residual cannot be set apart. Thirty samples at tt gave an untrimmed input current at D of 2.0 uA sigma, so a full scale of 4 sigma needs 8 uA and an LSB of about 0.53 uA.

An LSB of 0.495 uA (full scale 7.4 uA) was tried. The residual input current after trim rose to 0.143 uA sigma, and the lobe asymmetry at tt reached 2.17 % (mean + 3 sigma of 30 samples) against 2 %. Over those samples the asymmetry moved by about 3 % for each uA of residual, more than the 2 % a uA that the budget assumes.

The LSB is therefore kept near a third of a uA (0.342 uA at tt, full scale 5.1 uA, 2.6 sigma), where the same row gave 1.56 % on the schematics. The largest code used in 30 samples is +14. This is not fixed. The full scale reaches 4 sigma at this step only once the untrimmed offset falls to about 1.3 uA sigma, or with a sixth trim bit, which changes the macro's pins.
