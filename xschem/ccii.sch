v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=xs}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=x}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=z}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=ib_ccii}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ib_ccii}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ccii}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias input diode, 10 uA, W/L 24 keeps ib_ccii near 0.5 V at ss_cold} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MB2 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=ib_ccii}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {half copy (5 uA) into the NMOS bias diode} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {NMOS bias diode, same density as the tail} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MT L=1 W=19.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {tail 49 uA, sized with the fold sources for the loop gain at 1 MHz with the 550 um2 X and Z sources} 1630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M1 L=1 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=fold_l}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=xs}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {input pair: L 1 keeps the x pole high for the cold phase margin} 2130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M2 L=1 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 lab=fold_r}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {input pair: L 1 keeps the x pole high for the cold phase margin} 2630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=1 W=95.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 lab=fold_l}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=ib_ccii}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {fold source 40 uA, leaves 15 uA in the branch} 130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MP4 L=1 W=95.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l29 lab=fold_r}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=ib_ccii}
C {devices/lab_pin.sym} 520 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 520 300 0 1 {name=l32 lab=vdd}
T {fold source 40 uA, leaves 15 uA in the branch} 630 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MP5 L=0.5 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l33 lab=fold_lo}
C {devices/lab_pin.sym} 980 300 0 0 {name=l34 lab=vbp2}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l35 lab=fold_l}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l36 lab=vdd}
T {fold cascode; MP5B holds its drain at the level of pa, so the short length adds no offset} 1130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MP6 L=0.5 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l37 lab=pa}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 lab=vbp2}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l39 lab=fold_r}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdd}
T {fold cascode, as MP5} 1630 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN9 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l41 lab=mir}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 lab=vbn2}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l43 lab=bot_l}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {mirror cascode, W/L 32 leaves the room under ngate to the branch mirror} 2130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MN10 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l45 lab=ngate}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l46 lab=vbn2}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l47 lab=bot_r}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l48 lab=vss}
T {mirror cascode, as MN9} 2630 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN7 L=0.4 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=bot_l}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=mir}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {branch mirror, saturated at every corner: W/L 30 keeps its Vdsat under ngate at ff hot, 4.8 um2 keeps the mirror pole clear of the crossover} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MN8 L=0.4 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 lab=bot_r}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 lab=mir}
C {devices/lab_pin.sym} 520 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 lab=vss}
T {branch mirror, as MN7} 630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MAN1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l57 lab=pa}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 lab=vbn_ab}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l59 lab=abn_mid}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 lab=vss}
T {class-AB pair, stacked for power-down leakage} 1130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MAN2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l61 lab=abn_mid}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 lab=vbn_ab}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l63 lab=ngate}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l64 lab=vss}
T {class-AB pair, stacked for power-down leakage} 1630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MAP1 L=0.5 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l65 lab=abp_mid}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 lab=vbp_ab}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l67 lab=pa}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l68 lab=pa}
T {class-AB pair, stacked for leakage, body on source and W/L 28 for the ss_cold stack} 2130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 600 0 0 {name=MAP2 L=0.5 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l69 lab=ngate}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l70 lab=vbp_ab}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l71 lab=abp_mid}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l72 lab=abp_mid}
T {class-AB pair, stacked for leakage, body on source and W/L 28 for the ss_cold stack} 2630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l73 lab=pgate}
C {devices/lab_pin.sym} 0 930 0 1 {name=l74 lab=ngate}
T {6 pF keeps both gates loaded near the current peaks} 130 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MB4 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l75 lab=vbn_ab}
C {devices/lab_pin.sym} 480 900 0 0 {name=l76 lab=wp}
C {devices/lab_pin.sym} 520 870 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l78 lab=vdd}
T {Widlar share of the NMOS replica current, MB14 adds a fixed share} 630 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MAN3 L=0.5 W=2.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l79 lab=vbn_ab}
C {devices/lab_pin.sym} 980 900 0 0 {name=l80 lab=vbn_ab}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l81 lab=abn_rep}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l82 lab=vss}
T {pair replica at the density of MAN1 and MAN2} 1130 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=MAN4 L=0.5 W=2.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l83 lab=abn_rep}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l84 lab=vbn_ab}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l85 lab=nrep}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l86 lab=vss}
T {pair replica at the density of MAN1 and MAN2} 1630 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MNR L=1 W=34 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l87 lab=nrep}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l88 lab=nrep}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l90 lab=vss}
T {MNX replica, W/L ratio sets Iq} 2130 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 900 0 0 {name=MPR L=1.25 W=72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l91 lab=prep}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l92 lab=prep}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l94 lab=vdd}
T {MPX replica, W/L ratio sets Iq near 50 uA, high enough for the loop gain at sf} 2630 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MAP3 L=0.5 W=9.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l95 lab=abp_rep}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l96 lab=vbp_ab}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=prep_shift}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l98 lab=prep_shift}
T {pair replica, body on source as MAP1} 130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MAP4 L=0.5 W=9.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l99 lab=vbp_ab}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l100 lab=vbp_ab}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l101 lab=abp_rep}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l102 lab=abp_rep}
T {pair replica, body on source as MAP2} 630 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MB5 L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l103 lab=vbp_ab}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l104 lab=vsink}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l106 lab=vss}
T {replica sink, W/L 24 saturates it at ss_cold with the larger cold current} 1130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MB6 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l107 lab=vcp}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l108 lab=nbias}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l110 lab=vss}
T {cascode bias 5 uA} 1630 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MCP L=0.35 W=21.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l111 lab=vcp}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l112 lab=vcp}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l113 lab=cas_ref}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l114 lab=vdd}
T {cascode diode at the density of MPZC at 120 uA} 2130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MB7 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l115 lab=vcn}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l116 lab=ib_ccii}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l118 lab=vdd}
T {cascode bias 5 uA} 2630 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MB8 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l119 lab=vbp2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l120 lab=nbias}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l122 lab=vss}
T {fold cascode bias 5 uA} 130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1500 0 0 {name=RB W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1470 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 500 1530 0 1 {name=l124 lab=fold_ref}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l125 lab=vss}
T {40 kohm, 0.2 V across the fold sources at every corner} 630 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=MCP2 L=0.5 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l126 lab=vbp2}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l127 lab=vbp2}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l128 lab=fold_ref}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l129 lab=vdd}
T {replica of MP6 at its current density} 1130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MB9 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l130 lab=vbn2}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l131 lab=ib_ccii}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l133 lab=vdd}
T {fold cascode bias 5 uA} 1630 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MCN2 L=1 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l134 lab=vbn2}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l135 lab=vbn2}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l137 lab=vss}
T {narrow diode sets vbn2 so the branch mirror and its cascodes each keep 50 mV at ff, 125 C and 1.71 V} 2130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=MCN L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l138 lab=vcn}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l139 lab=vcn}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l141 lab=vss}
T {narrow diode puts 0.28 V across MNX} 2630 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MPX L=1.25 W=440 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l142 lab=px}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l143 lab=pgate}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l145 lab=vdd}
T {X source: 550 um2 for the lobe budget, W/L 352 lowers Vdsat for Z compliance at 125 C} 130 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MPXC L=0.35 W=520 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l146 lab=x}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l147 lab=vcp}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l148 lab=px}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l149 lab=vdd}
T {X cascode, standard Vt for power-down leakage, short and wide for Z compliance at 125 C} 630 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MNXC L=0.5 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l150 lab=x}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l151 lab=vcn}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l152 lab=nx}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l153 lab=vss}
T {X cascode, low Vdsat for Z compliance} 1130 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MNX L=1 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l154 lab=nx}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l155 lab=ngate}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l157 lab=vss}
T {X sink: 200 um2, low Vt frees room for the pair at ss_cold} 1630 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MPZ L=1.25 W=440 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l158 lab=pz}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l159 lab=pgate}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l161 lab=vdd}
T {Z copy of MPX, 550 um2} 2130 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1800 0 0 {name=MPZC L=0.35 W=520 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1830 0 1 {name=l162 lab=z}
C {devices/lab_pin.sym} 2480 1800 0 0 {name=l163 lab=vcp}
C {devices/lab_pin.sym} 2520 1770 0 1 {name=l164 lab=pz}
C {devices/lab_pin.sym} 2520 1800 0 1 {name=l165 lab=vdd}
T {Z cascode, as MPXC; two fingers keep the drain area on D at that of one 360 um finger} 2630 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNZC L=0.5 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l166 lab=z}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l167 lab=vcn}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l168 lab=nz}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l169 lab=vss}
T {Z cascode, as MNXC} 130 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2100 0 0 {name=MNZ L=1 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l170 lab=nz}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l171 lab=ngate}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 520 2100 0 1 {name=l173 lab=vss}
T {Z copy of MNX, 200 um2} 630 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2100 0 0 {name=MI1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l174 lab=pdb}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l175 lab=pd}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l177 lab=vdd}
T {long inverter PMOS, pd may sit 90 mV below vdd} 1130 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l178 lab=pdb}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l179 lab=pd}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l181 lab=vss}
T {power-down inverter, standard Vt} 1630 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l182 lab=pgate}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l183 lab=pdb}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l185 lab=vdd}
T {clamp PMOS output gates to vdd} 2130 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2100 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2070 0 1 {name=l186 lab=ngate}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l187 lab=pd}
C {devices/lab_pin.sym} 2520 2130 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 2520 2100 0 1 {name=l189 lab=vss}
T {clamp NMOS output gates to vss} 2630 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l190 lab=vcp}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l191 lab=pdb}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l193 lab=vdd}
T {clamp output cascode gate} 130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l194 lab=vcn}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l195 lab=pd}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l197 lab=vss}
T {clamp output cascode gate} 630 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MS10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l198 lab=vbp2}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l199 lab=pdb}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l201 lab=vdd}
T {clamp fold cascode gate} 1130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MS11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l202 lab=vbn2}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l203 lab=pd}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l205 lab=vss}
T {clamp mirror cascode gate} 1630 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l206 lab=vbp_ab}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l207 lab=pdb}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l209 lab=vdd}
T {clamp pair gate} 2130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2370 0 1 {name=l210 lab=vbn_ab}
C {devices/lab_pin.sym} 2480 2400 0 0 {name=l211 lab=pd}
C {devices/lab_pin.sym} 2520 2430 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 2520 2400 0 1 {name=l213 lab=vss}
T {clamp pair gate} 2630 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l214 lab=nbias}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l215 lab=pd}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l217 lab=vss}
T {clamp NMOS bias, tail off} 130 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2700 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l218 lab=mir}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l219 lab=pd}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l221 lab=vss}
T {clamp branch mirror} 630 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2700 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l222 lab=ib_ccii}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l223 lab=pdb}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l225 lab=vdd}
T {hold bias input at vdd} 1130 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=RC W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l227 lab=cas_ref}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l228 lab=vss}
T {upper leg of the cascode divider: about 0.14 vdd across MPX and MPZ, a resistor ratio, so it does not move with the resistor corner} 130 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3000 0 0 {name=MLS1 L=2.8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3030 0 1 {name=l230 lab=pgate}
C {devices/lab_pin.sym} 480 3000 0 0 {name=l231 lab=ib_ccii}
C {devices/lab_pin.sym} 520 2970 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 520 3000 0 1 {name=l233 lab=vdd}
T {1 uA through RLS; the 2.4/1 device gave 1.5 uA from its narrow width} 630 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3000 0 0 {name=MLS2 L=2.8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l234 lab=mir}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l235 lab=ib_ccii}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l237 lab=vdd}
T {returns the RLS current through the mirror so the branches stay balanced} 1130 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3000 0 0 {name=RLS W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2970 0 1 {name=l238 lab=pgate}
C {devices/lab_pin.sym} 1500 3030 0 1 {name=l239 lab=pa}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l240 lab=vss}
T {195 kohm lifts the output gates 0.2 V above the fold output, so MP6 stays saturated at ff_hot under the wider MPX} 1630 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3000 0 0 {name=RLR W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2970 0 1 {name=l241 lab=prep}
C {devices/lab_pin.sym} 2000 3030 0 1 {name=l242 lab=prep_shift}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l243 lab=vss}
T {38 kohm at 5 uA, the RLS drop inside the AB replica loop} 2130 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3000 0 0 {name=CLS model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2970 0 1 {name=l244 lab=pgate}
C {devices/lab_pin.sym} 2500 3030 0 1 {name=l245 lab=pa}
T {5 pF bypasses RLS above 200 kHz} 2630 2980 0 0 0.2 0.2 {}
T {Temperature-proportional AB loop bias} -100 3180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MB11 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l300 lab=vdd}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l301 lab=ib_ccii}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l302 lab=wg}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l303 lab=vdd}
T {5 uA into the Widlar diode} 130 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3300 0 0 {name=MW1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3270 0 1 {name=l304 lab=wg}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l305 lab=wg}
C {devices/lab_pin.sym} 520 3330 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 520 3300 0 1 {name=l307 lab=vss}
T {Widlar diode, one quarter of MW2} 630 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3300 0 0 {name=MW2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3270 0 1 {name=l308 lab=wp}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l309 lab=wg}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l310 lab=ws}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l311 lab=vss}
T {four times MW1: its Vgs difference lands on RW} 1130 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3300 0 0 {name=RW W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3270 0 1 {name=l320 lab=ws}
C {devices/lab_pin.sym} 1500 3330 0 1 {name=l321 lab=vss}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l322 lab=vss}
T {12 kohm sets 5 uA at tt; Iq rising with temperature holds the loop gain at ff_hot} 1630 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3300 0 0 {name=MWP L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3270 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l324 lab=wp}
C {devices/lab_pin.sym} 2020 3330 0 1 {name=l325 lab=wp}
C {devices/lab_pin.sym} 2020 3300 0 1 {name=l326 lab=vdd}
T {collects the Widlar current for MB4 and MB10} 2130 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3300 0 0 {name=MB10 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3270 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 2480 3300 0 0 {name=l328 lab=wp}
C {devices/lab_pin.sym} 2520 3330 0 1 {name=l329 lab=vsink}
C {devices/lab_pin.sym} 2520 3300 0 1 {name=l330 lab=vdd}
T {Widlar share of the PMOS replica current, MB13 adds a fixed share} 2630 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MBD L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l331 lab=vsink}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l332 lab=vsink}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l334 lab=vss}
T {sink diode at the density of MB5} 130 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3600 0 0 {name=MS12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3570 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 480 3600 0 0 {name=l336 lab=pdb}
C {devices/lab_pin.sym} 520 3630 0 1 {name=l337 lab=wp}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l338 lab=vdd}
T {clamp Widlar output line} 630 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=MS13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3570 0 1 {name=l339 lab=vsink}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l340 lab=pd}
C {devices/lab_pin.sym} 1020 3630 0 1 {name=l341 lab=vss}
C {devices/lab_pin.sym} 1020 3600 0 1 {name=l342 lab=vss}
T {clamp sink line} 1130 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3600 0 0 {name=MS14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3570 0 1 {name=l343 lab=wg}
C {devices/lab_pin.sym} 1480 3600 0 0 {name=l344 lab=pd}
C {devices/lab_pin.sym} 1520 3630 0 1 {name=l345 lab=vss}
C {devices/lab_pin.sym} 1520 3600 0 1 {name=l346 lab=vss}
T {clamp Widlar diode} 1630 3580 0 0 0.2 0.2 {}
T {Z cascode divider} -100 3780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=MB12 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l347 lab=cas_ref}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l348 lab=ib_ccii}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l350 lab=vdd}
T {5 uA like MB7, feeds MCP so the divider carries no bias current} 130 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3900 0 0 {name=RCB W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3870 0 1 {name=l351 lab=cas_ref}
C {devices/lab_pin.sym} 500 3930 0 1 {name=l352 lab=cas_low}
C {devices/lab_pin.sym} 480 3900 0 0 {name=l353 lab=vss}
T {lower leg, 256 kohm, about 6 uA} 630 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3900 0 0 {name=MS15 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l354 lab=cas_low}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l355 lab=pdb}
C {devices/lab_pin.sym} 1020 3930 0 1 {name=l356 lab=vss}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l357 lab=vss}
T {opens the divider in power-down, standard Vt for leakage, W 2 keeps its drop near 4 mV} 1130 3880 0 0 0.2 0.2 {}

T {Class-AB replica mix and fold level} -100 4080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=MP5B L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l358 lab=mir}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l359 lab=vbp_ab}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l360 lab=fold_lo}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l361 lab=fold_lo}
T {holds the drain of MP5 near pa, as the class-AB pair does for MP6, so both fold cascodes see one Vds and the zero-input Z current stays under 0.1 uA} 130 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 4200 0 0 {name=MB13 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4230 0 1 {name=l362 lab=vsink}
C {devices/lab_pin.sym} 480 4200 0 0 {name=l363 lab=ib_ccii}
C {devices/lab_pin.sym} 520 4170 0 1 {name=l364 lab=vdd}
C {devices/lab_pin.sym} 520 4200 0 1 {name=l365 lab=vdd}
T {fixed share of the PMOS replica current: Widlar alone moved Iq x0.62 cold and x1.56 hot, the mix keeps the gm of the Z copies near 1/R_in over temperature} 630 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4200 0 0 {name=MB14 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4230 0 1 {name=l366 lab=vbn_ab}
C {devices/lab_pin.sym} 980 4200 0 0 {name=l367 lab=ib_ccii}
C {devices/lab_pin.sym} 1020 4170 0 1 {name=l368 lab=vdd}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l369 lab=vdd}
T {fixed share of the NMOS replica current, as MB13} 1130 4180 0 0 0.2 0.2 {}