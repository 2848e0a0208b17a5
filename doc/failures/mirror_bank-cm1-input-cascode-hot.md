# CM1 input cascode out of saturation when hot

The wide-swing cascode on the CM1 input (pfet_01v8_lvt, L = 0.5 um, 0.1 uA/um at rest) has only Vsg of the input device to share between the input device and its cascode. The kit models give that Vsg as 0.60 V at ss_cold but 0.28 V at ss_hot and 0.12 V at ff_hot, well below the 0.75 V that was assumed. At ss_hot the input cascode is left with about 50 mV at rest, and at ff_hot with under 10 mV, so its gate-source voltage no longer matches the output cascodes. The fw and hwn pedestals then grow to 0.83 uA and -0.87 uA at ss_hot and to 7.2 uA and -7.3 uA at ff_hot, against 0.13 uA and -0.17 uA at tt.

The cause is the low threshold of the short lvt PMOS when hot. It is made worse by its drain-induced barrier lowering, which moves the output current by about 6 % per 100 mV of Vsd at 120 uA, so the input and output Vds must match closely and an uncascoded input is not an option. The fix is still open. A longer input device at the same current (for example 100/1 um) raises Vsg at ff_hot to about 0.27 V but also to 0.72 V at ss_cold, which leaves s at 0.99 V there. The bias block's replica of the CM1 input must change with it.
