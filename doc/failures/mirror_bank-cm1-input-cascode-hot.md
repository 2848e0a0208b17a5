# CM1 input cascode out of saturation when hot

The wide-swing cascode on the CM1 input (pfet_01v8_lvt, L = 0.5 um, 0.1 uA/um at rest) has only Vsg of the input device to share between the input device and its cascode. The kit models give that Vsg as 0.60 V at ss_cold but 0.28 V at ss_hot and 0.12 V at ff_hot, well below the 0.75 V that was assumed. At ss_hot the input cascode is left with about 50 mV at rest, and at ff_hot with under 10 mV, so its gate-source voltage no longer matches the output cascodes. The fw and hwn pedestals then grew to 0.83 uA and -0.87 uA at ss_hot and to 7.2 uA and -7.3 uA at ff_hot, against 0.13 uA and -0.17 uA at tt.

The cause is the low threshold of the short lvt PMOS when hot, made worse by the vcp diode. MCP is a narrow standard-Vt diode, so the main Vsd that it sets rises from 0.19 V at ss_cold to 0.25 to 0.30 V at ff_hot, the opposite of what the input cascode needs.

The CM1 mains are now 100/1 um lvt devices, which raise Vsg at ff_hot to 0.27 V and leave s at 0.98 V at ss_cold. That alone brought the ff_hot pedestals to 0.5 uA. Two cheaper fixes did not work. A wider MCP lowers the main Vsd at every corner, so at 120 uA the mains go into triode and the cascodes' drain-induced barrier lowering sets the ratio: with MCP four times wider the fw gains were 0.986 at ss_cold and 1.016 at ff_hot. A self-cascoded CM1 with no bias line, tried on the mirror alone, has only 0.6 to 2 Mohm of output resistance at 20 uA, which gave ratio errors of 1 to 5 % against the 0.3 V between s and fw.

The fix gives the CM1 cascodes their own line, vcp1, set by two paths in parallel. MCQ holds the main Vsd near 0.2 V when cold. A stack of an lvt diode (MCR) and a copy of the CM1 cascode (MCC) follows the falling lvt threshold and takes over when hot. The main Vsd at rest is then 0.22 V at ss_cold and 0.14 V at ff_hot, which leaves the input cascode 0.14 V at ff_hot. CM4 keeps its standard-Vt mains on the old vcp line, because its hwp gain fell to 0.973 at ff_hot when it shared vcp1. The CM1 cascodes are 390/0.65 um. At L = 0.5 um their barrier lowering left the ff_hot hwn pedestal at -0.35 uA and the hwn gain at 1.020, and longer cascodes peak (see the note on cascode peaking). At ff_hot the fw and hwn pedestals are now 0.21 uA and -0.31 uA, and the fw gains 1.002 and 1.000.
