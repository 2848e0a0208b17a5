# bias_dist: unequal Vds under the NMOS cascodes

With nfet_01v8 units of W = 2 um, L = 4 um and one cascode per output, sized in width for its current, the units under the cascodes sat at only 0.11 to 0.13 V, at the edge of saturation. The narrow cascodes of the 1 uA outputs held their units about 13 mV lower than the reference, so ib_loop_n and ib_dac came out 4 % low. The unit is now W = 1 um, L = 8 um, for a higher Vgs, and every unit has its own identical lvt cascode (W = 2 um, L = 0.5 um). The unit drains sit at 0.23 to 0.31 V over the corners and agree within 5 mV, and every delivered current stays within 0.3 % of its tt value.
