# ccii: fold cascodes out of saturation

The first cut biased the fold cascodes MP5 and MP6 from the output cascode line vcp and ran the fold sources MP3 and MP4 at a Vdsat of 0.2 V. The low-Vt PMOS output gate rests only 0.45 to 0.5 V below vdd, so MP6 went into triode at the negative peak and MP3 and MP4 sat at the edge of saturation. At tt, Rx at DC was 12 ohm and x rested 1.9 mV above y. A narrow diode on its own line (vbp2) fixed tt but put MP6 back into triode at ss_hot, because the diode's overdrive grows with temperature while the window under the gate shrinks.

The fold sources now run at W/L 80 (Vdsat 0.11 V), and vbp2 is taken from MCP2, a replica of MP6 at its current density, below the 40 kohm res_high_po RB. The fold node then sits about 0.2 V below vdd at every corner. Rx at DC is below 3 ohm and the zero-input z current below 0.55 uA at tt, ss_hot and ss_cold.
