# bias_dist: selector input in triode at ff_hot

The vrect buffer first used mirror-unit loads (W = 1 um, L = 8 um). Their Vgs put the mirror node at 0.98 V, and at ff_hot the tail sits only 0.2 V above vrect, so the limit input had 80 mV across it and left saturation. vrect then stood 17 mV above the limit. Loads of W = 4 um, L = 2 um bring the mirror node to about 0.7 V, and the buffer offset is now -6 to -16 mV at every corner, mostly from the lower Vsd of the feedback input.
