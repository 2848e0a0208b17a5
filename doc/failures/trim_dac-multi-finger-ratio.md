# trim_dac: multi-finger devices broke the mirror ratios at skewed corners

The reference diode MPD was one pfet_01v8 instance of twelve 1 um fingers (W 12 um, nf 12), and the unit sources were instances of one, two, four and eight fingers. At tt, ss and ff the ratios were exact, but at the crossing corners the models gave the 12-finger instance 12.94 times the current of a single finger at sf and 11.34 times at fs, with twelve separate 1 um instances at exactly 12. The LSB referred to the input moved by -7.5 % at sf and +7.7 % at fs, and the full scale was no longer 15 LSB (15.8 at sf, 14.3 at fs).

Every multi-finger mirror device of the cell (MPR, MPA, MPCD, MPCM, MPD, MPN, MNR and the bit sources) is now repeated as single 1 um instances. LSB times R_in now stays within -4.6 % and +3.1 % of tt over the locked corners and all seven crossings.
