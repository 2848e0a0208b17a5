v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sign-magnitude trim current DAC} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=t0}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=t1}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=t2}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=t3}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=t4}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=ib_dac}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPR L=4 W=3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {3 unit fingers: takes the 1 uA bench copy for MPA} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPN L=4 W=3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 0 {name=l5 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {3 unit fingers: a quarter of MPD, 1 uA into MNR} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MNR L=4 W=3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 900 0 0 1 {name=l10 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3 unit fingers: sink reference at 1 uA} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPS0 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=ps0}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l14 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 unit finger of 1 um, a twelfth of MPD's 4 uA each} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MPB0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l17 sig_type=std_logic lab=ps0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l19 sig_type=std_logic lab=pm0}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {bit switch: minimum size, small load on D} 1680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPG0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=pm0}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {sign switch: on for t4 low} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNG0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 200 0 1 {name=l26 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=nm0}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {sign switch: on for t4 high} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 0 {name=l29 sig_type=std_logic lab=nm0}
C {devices/lab_pin.sym} 540 200 0 1 {name=l30 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 580 230 0 0 {name=l31 sig_type=std_logic lab=ns0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {bit switch: minimum size} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MNS0 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l33 sig_type=std_logic lab=ns0}
C {devices/lab_pin.sym} 900 200 0 1 {name=l34 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 940 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 unit finger of 1 um, a third of MNR's 1 uA each} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l38 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l39 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {inverter: static level, minimum size} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 0 {name=l41 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l42 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1660 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {inverter: static level, minimum size} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPS1 L=4 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l45 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l46 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 unit fingers of 1 um, a twelfth of MPD's 4 uA each} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 180 400 0 1 {name=l50 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l51 sig_type=std_logic lab=pm1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {bit switch: minimum size, small load on D} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 400 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l53 sig_type=std_logic lab=pm1}
C {devices/lab_pin.sym} 540 400 0 1 {name=l54 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 580 430 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {sign switch: on for t4 low} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 400 0 1 {name=l58 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 940 430 0 0 {name=l59 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {sign switch: on for t4 high} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l61 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l62 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l63 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {bit switch: minimum size} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MNS1 L=4 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l65 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l66 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {2 unit fingers of 1 um, a third of MNR's 1 uA each} 1680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l70 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {inverter: static level, minimum size} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 180 600 0 1 {name=l74 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {inverter: static level, minimum size} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MPS2 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 0 {name=l77 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 540 600 0 1 {name=l78 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 580 570 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {4 unit fingers of 1 um, a twelfth of MPD's 4 uA each} 600 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 600 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=l81 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 900 600 0 1 {name=l82 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 940 630 0 0 {name=l83 sig_type=std_logic lab=pm2}
C {devices/lab_pin.sym} 940 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {bit switch: minimum size, small load on D} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l85 sig_type=std_logic lab=pm2}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l86 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {sign switch: on for t4 low} 1320 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l90 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l91 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {sign switch: on for t4 high} 1680 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l94 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {bit switch: minimum size} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNS2 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l97 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 180 800 0 1 {name=l98 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 220 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {4 unit fingers of 1 um, a third of MNR's 1 uA each} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 800 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 770 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 800 0 1 {name=l102 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 580 830 0 0 {name=l103 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {inverter: static level, minimum size} 600 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 770 0 0 {name=l105 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 900 800 0 1 {name=l106 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 940 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {inverter: static level, minimum size} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=MPS3 L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l109 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l110 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {8 unit fingers of 1 um, a twelfth of MPD's 4 uA each} 1320 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 800 0 0 {name=MPB3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 770 0 0 {name=l113 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l114 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1660 830 0 0 {name=l115 sig_type=std_logic lab=pm3}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {bit switch: minimum size, small load on D} 1680 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPG3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l117 sig_type=std_logic lab=pm3}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l118 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l119 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {sign switch: on for t4 low} 2040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l121 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1000 0 1 {name=l122 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l123 sig_type=std_logic lab=nm3}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {sign switch: on for t4 high} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 0 {name=l125 sig_type=std_logic lab=nm3}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l126 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l127 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
T {bit switch: minimum size} 600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNS3 L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 970 0 0 {name=l129 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l130 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 940 1030 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {8 unit fingers of 1 um, a third of MNR's 1 uA each} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1000 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l134 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l135 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {inverter: static level, minimum size} 1320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1000 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 970 0 0 {name=l137 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l138 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1660 1030 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {inverter: static level, minimum size} 1680 940 0 0 0.2 0.2 {}
T {Coarse reference, about 1/R} -100 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MPA L=4 W=3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l601 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l602 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l603 sig_type=std_logic lab=vrgc}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l604 sig_type=std_logic lab=vdd}
T {3 unit fingers as MPR: the 1 uA bench copy into MAC} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=MAC L=6 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l605 sig_type=std_logic lab=vrgc}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l606 sig_type=std_logic lab=vrgc}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l607 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l608 sig_type=std_logic lab=vss}
T {standard Vt, long for matching, at the density of MFC} 600 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1300 0 0 {name=MFC L=6 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1270 0 0 {name=l609 sig_type=std_logic lab=pcoarse}
C {devices/lab_pin.sym} 900 1300 0 1 {name=l610 sig_type=std_logic lab=vrgc}
C {devices/lab_pin.sym} 940 1330 0 0 {name=l611 sig_type=std_logic lab=vrsc}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l612 sig_type=std_logic lab=vss}
T {lvt: the threshold difference lands on RDC} 960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1300 0 0 {name=RDC W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l613 sig_type=std_logic lab=vrsc}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l614 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1300 0 1 {name=l615 sig_type=std_logic lab=vss}
T {narrow and long for area; its error is divided by the fine stage} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1300 0 0 {name=MPCD L=4 W=3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1270 0 0 {name=l616 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l617 sig_type=std_logic lab=pcoarse}
C {devices/lab_pin.sym} 1660 1330 0 0 {name=l618 sig_type=std_logic lab=pcoarse}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l619 sig_type=std_logic lab=vdd}
T {3 unit fingers: diode of the coarse current} 1680 1240 0 0 0.2 0.2 {}
T {Fine reference, LSB times R_in held} -100 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPCM L=4 W=3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l620 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l621 sig_type=std_logic lab=pcoarse}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l622 sig_type=std_logic lab=vrg}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l623 sig_type=std_logic lab=vdd}
T {3 unit fingers: the coarse current, already near 1/R, into MA} 240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1600 0 0 {name=MA L=6 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1570 0 0 {name=l624 sig_type=std_logic lab=vrg}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l625 sig_type=std_logic lab=vrg}
C {devices/lab_pin.sym} 580 1630 0 0 {name=l626 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l627 sig_type=std_logic lab=vss}
T {standard Vt at the density of MF, so only the threshold difference remains} 600 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1600 0 0 {name=MF L=6 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1570 0 0 {name=l628 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 900 1600 0 1 {name=l629 sig_type=std_logic lab=vrg}
C {devices/lab_pin.sym} 940 1630 0 0 {name=l630 sig_type=std_logic lab=vrs}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l631 sig_type=std_logic lab=vss}
T {lvt, 8/6 for the 4 uA of RD at the density of MA} 960 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1600 0 0 {name=MPD L=4 W=12 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l632 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l633 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l634 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l635 sig_type=std_logic lab=vdd}
T {12 unit fingers: 4 uA, so one finger is a third of a uA} 1320 1540 0 0 0.2 0.2 {}
T {RD: 23 units of R_in's own res_high_po (W 2.85, L 7.79) in series, so that the unit current follows 1/R_in over process and temperature} -100 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1820 0 0 {name=RD0 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l636 sig_type=std_logic lab=vrs}
C {devices/lab_pin.sym} 200 1850 0 0 {name=l637 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 180 1820 0 1 {name=l638 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 1820 0 0 {name=RD1 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l639 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 380 1850 0 0 {name=l640 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 360 1820 0 1 {name=l641 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1820 0 0 {name=RD2 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1790 0 0 {name=l642 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 560 1850 0 0 {name=l643 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l644 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 1820 0 0 {name=RD3 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l645 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 740 1850 0 0 {name=l646 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 720 1820 0 1 {name=l647 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 1820 0 0 {name=RD4 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l648 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l649 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 900 1820 0 1 {name=l650 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 1820 0 0 {name=RD5 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l651 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 1100 1850 0 0 {name=l652 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 1080 1820 0 1 {name=l653 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1820 0 0 {name=RD6 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l654 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l655 sig_type=std_logic lab=rd7}
C {devices/lab_pin.sym} 1260 1820 0 1 {name=l656 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1820 0 0 {name=RD7 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1790 0 0 {name=l657 sig_type=std_logic lab=rd7}
C {devices/lab_pin.sym} 1460 1850 0 0 {name=l658 sig_type=std_logic lab=rd8}
C {devices/lab_pin.sym} 1440 1820 0 1 {name=l659 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 1820 0 0 {name=RD8 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 1790 0 0 {name=l660 sig_type=std_logic lab=rd8}
C {devices/lab_pin.sym} 1640 1850 0 0 {name=l661 sig_type=std_logic lab=rd9}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l662 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 1820 0 0 {name=RD9 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l663 sig_type=std_logic lab=rd9}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l664 sig_type=std_logic lab=rd10}
C {devices/lab_pin.sym} 1800 1820 0 1 {name=l665 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1820 0 0 {name=RD10 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l666 sig_type=std_logic lab=rd10}
C {devices/lab_pin.sym} 2000 1850 0 0 {name=l667 sig_type=std_logic lab=rd11}
C {devices/lab_pin.sym} 1980 1820 0 1 {name=l668 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2180 1820 0 0 {name=RD11 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 1790 0 0 {name=l669 sig_type=std_logic lab=rd11}
C {devices/lab_pin.sym} 2180 1850 0 0 {name=l670 sig_type=std_logic lab=rd12}
C {devices/lab_pin.sym} 2160 1820 0 1 {name=l671 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1960 0 0 {name=RD12 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l672 sig_type=std_logic lab=rd12}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l673 sig_type=std_logic lab=rd13}
C {devices/lab_pin.sym} 180 1960 0 1 {name=l674 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 1960 0 0 {name=RD13 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1930 0 0 {name=l675 sig_type=std_logic lab=rd13}
C {devices/lab_pin.sym} 380 1990 0 0 {name=l676 sig_type=std_logic lab=rd14}
C {devices/lab_pin.sym} 360 1960 0 1 {name=l677 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1960 0 0 {name=RD14 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1930 0 0 {name=l678 sig_type=std_logic lab=rd14}
C {devices/lab_pin.sym} 560 1990 0 0 {name=l679 sig_type=std_logic lab=rd15}
C {devices/lab_pin.sym} 540 1960 0 1 {name=l680 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 1960 0 0 {name=RD15 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l681 sig_type=std_logic lab=rd15}
C {devices/lab_pin.sym} 740 1990 0 0 {name=l682 sig_type=std_logic lab=rd16}
C {devices/lab_pin.sym} 720 1960 0 1 {name=l683 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 1960 0 0 {name=RD16 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l684 sig_type=std_logic lab=rd16}
C {devices/lab_pin.sym} 920 1990 0 0 {name=l685 sig_type=std_logic lab=rd17}
C {devices/lab_pin.sym} 900 1960 0 1 {name=l686 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 1960 0 0 {name=RD17 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1930 0 0 {name=l687 sig_type=std_logic lab=rd17}
C {devices/lab_pin.sym} 1100 1990 0 0 {name=l688 sig_type=std_logic lab=rd18}
C {devices/lab_pin.sym} 1080 1960 0 1 {name=l689 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1960 0 0 {name=RD18 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1930 0 0 {name=l690 sig_type=std_logic lab=rd18}
C {devices/lab_pin.sym} 1280 1990 0 0 {name=l691 sig_type=std_logic lab=rd19}
C {devices/lab_pin.sym} 1260 1960 0 1 {name=l692 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1960 0 0 {name=RD19 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1930 0 0 {name=l693 sig_type=std_logic lab=rd19}
C {devices/lab_pin.sym} 1460 1990 0 0 {name=l694 sig_type=std_logic lab=rd20}
C {devices/lab_pin.sym} 1440 1960 0 1 {name=l695 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 1960 0 0 {name=RD20 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 1930 0 0 {name=l696 sig_type=std_logic lab=rd20}
C {devices/lab_pin.sym} 1640 1990 0 0 {name=l697 sig_type=std_logic lab=rd21}
C {devices/lab_pin.sym} 1620 1960 0 1 {name=l698 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 1960 0 0 {name=RD21 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l699 sig_type=std_logic lab=rd21}
C {devices/lab_pin.sym} 1820 1990 0 0 {name=l700 sig_type=std_logic lab=rd22}
C {devices/lab_pin.sym} 1800 1960 0 1 {name=l701 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1960 0 0 {name=RD22 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l702 sig_type=std_logic lab=rd22}
C {devices/lab_pin.sym} 2000 1990 0 0 {name=l703 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1960 0 1 {name=l704 sig_type=std_logic lab=vss}
