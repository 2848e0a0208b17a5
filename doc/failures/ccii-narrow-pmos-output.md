# ccii: narrow PMOS output for fold headroom

The first attempt at the ff_hot fold problem raised the Vsg of the PMOS outputs by running them at a higher current density. With MPX and MPZ at W/L 100/2 (low Vt), the gate rested 0.44 V below vdd at ff_hot, which left both fold devices saturated. The gm of the outputs fell with the density, so the loop gain at 1 MHz was only 11 at ff_hot and 18.5 at tt. At 125 C and 100 uA the device also needs about 0.25 V of Vds, so the Z compliance error at z = vdd - 0.40 V grew to 1.9 % at ff_hot and 1.7 % at ss_hot. W/L 100/1.5 and 150/1.5 only moved the same trade along. The standard-Vt PMOS was not an option, because at 50 uA and W/L 300 its Vsg is 0.86 V at ff_hot and 1.17 V at ss_cold, which closes the class-AB stack at ss_cold.

Lowering the drop across the fold sources instead (RB from 40 to 32 kohm) made the ff_hot offset worse (1.2 uA at z), with only 0.18 V left across MP4.

The fix is the level shift between the fold output and pgate (see ccii-ff-hot-fold.md). The outputs are now W/L 180/1.25, which keeps the Z compliance error within 1 % at 125 C.
