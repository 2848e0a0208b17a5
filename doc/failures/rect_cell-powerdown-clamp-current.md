# rect_cell: the vb clamp fed MD4's drain junction in power-down

In power-down the gates of MD1 to MD4 were held by leakage alone, so clamps were added: MCA pulls va to vss and MCB pulls vb to vdd while pd is high. With only those clamps the macro drew 5.49 uA in power-down at ff_hot and 2.86 uA at ss_cold (powerdown bench, extracted core), against 0.36 uA before. The level shift RLS1 and RLS2 still joined the clamped vb to vbd, MB4 and MB6 were off, and vbd rose until MD4's drain junction conducted into its well at vrect, which bias_dist holds at vss. About 5 uA flowed through the 240 kohm string.

MSH, a standard-Vt NMOS switch on pdb, now sits between RLS2 and vbd. It opens the string in power-down, and in operation its 0.3 kohm is about 0.1 % of the string, so the level of vbd moves by less than a millivolt. The macro draws 0.29 uA in power-down at ff_hot and leakage only at ss_cold.

Wake-up from power-down now starts with va at vss and vb at vdd, so MD2's and MD4's gates must be charged by the 1 uA loop currents. The wakeup bench gives 1.63 us at ss_cold against 1.09 us before the clamps, and 0.85 us at ff_hot, against the 2 us limit.
