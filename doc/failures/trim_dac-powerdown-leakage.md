# trim_dac: reference branches leak in power-down

In power-down ib_dac is pulled to vdd and every reference current stops, but each low-Vt branch (MFC and MF) still returns to vdd through its diode load (MPCD and MPD). That path has only one device held off, and it is a low-Vt one. With the ccii and bias_dist before their rework, the macro drew 0.238 uA in power-down at ff_hot, against 0.144 uA with the first DAC and 0.156 uA with the single-stage reference, so the two branches leak about 0.08 uA. The macro now draws 0.367 uA there, and the row's limit is 2 uA.

This is not fixed. A standard-Vt switch in each branch needs a power-down level inside the cell, which trim_dac does not have as a port.
