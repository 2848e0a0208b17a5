# trim_dac: reference branches leak in power-down

In power-down ib_dac is pulled to vdd and every reference current stops, but each low-Vt branch (MFC and MF) still returned to vdd through its diode load (MPCD and MPD). That path had only one device held off, and it was a low-Vt one. With the ccii and bias_dist before their rework, the macro drew 0.238 uA in power-down at ff_hot, against 0.144 uA with the first DAC and 0.156 uA with the single-stage reference, so the two branches leaked about 0.08 uA.

trim_dac now has a pd port. A standard-Vt NMOS switch (MWC, MWF) on the inverted pd sits between each diode load and the drain of its low-Vt device, where its drop leaves the reference current unchanged. A PMOS switch at the same place would have had too little gate drive at ss_cold, because the diode loads sit a PMOS threshold below vdd. The macro draws 0.29 uA in power-down at ff_hot (powerdown bench, extracted rect_cell and mirror_bank), with the step unchanged at 0.342 uA at tt (trim_dac block testbench).
