# ccii: power-down leakage at ff_hot

With low-Vt PMOS cascodes on the X and Z outputs, the cell drew 1.69 uA in power-down at ff_hot, against a macro limit of 2 uA. Each 300 um wide output stack leaked 0.55 uA into x and z even with both devices off. The power-down inverter leaked another 0.5 uA, because pd arrives at 1.8 V while vdd is 1.89 V and its PMOS was a 0.15 um device. The stacked low-Vt class-AB pair added 0.1 uA through the two gate clamps.

The output cascodes MPXC and MPZC are now standard-Vt pfet_01v8 devices, the inverter PMOS MI1 is 2 um long, and the pair devices are 1 um long. The cell now draws 20 nA in power-down at ff_hot. The standard-Vt cascodes also raised the output resistance of the PMOS copy, so the Z compliance error at z = vdd - 0.40 V fell from 0.95 % to 0.33 % at tt.
