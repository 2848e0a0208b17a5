v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB dual translinear-loop rectifier cell} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=s}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=n3}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vrect}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=ib_loop_n}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=ib_loop_p}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=pd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MD1 L=0.15 W=13 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {MD1: IC near 2 at 100 uA, small load on D} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MD2 L=0.15 W=260 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MD2: 20 x MD1, with MD4 at 5 x MD3 sets Iq = I1/10} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=MD3 L=0.6 W=63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 0 {name=l9 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 900 0 0 1 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=d}
T {MD3: L 0.6 against DIBL at 125 C, well at D for no body effect} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MD4 L=0.6 W=315 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l14 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vrect}
T {MD4: 5 x MD3 at the same L, deep weak inversion keeps vb up at ss_cold, drain at vbd below its gate} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MB1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l17 sig_type=std_logic lab=ib_loop_n}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=ib_loop_n}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {I1 reference: standard Vt, L 2 for a 1:1 copy at 1 uA} 1680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MB2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=ib_loop_n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {I1 = 1 uA into MD2, 0.3 V of Vsd left at ss_cold} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=ib_loop_p}
C {devices/lab_pin.sym} 180 200 0 1 {name=l26 sig_type=std_logic lab=ib_loop_p}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {I2 reference: standard Vt, L 2 for a 1:1 copy at 1 uA} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MB4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 0 {name=l29 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l30 sig_type=std_logic lab=ib_loop_p}
C {devices/lab_pin.sym} 580 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {I2 sink, first of two units: MD4's 1 uA plus the shift current} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MB5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 200 0 1 {name=l34 sig_type=std_logic lab=ib_loop_n}
C {devices/lab_pin.sym} 940 230 0 0 {name=l35 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 940 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {shift current: copy of I1 through RLS1 and RLS2 into vbd} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MB6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l37 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l38 sig_type=std_logic lab=ib_loop_p}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {I2 sink, second unit} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 200 0 0 {name=RLS1 W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l41 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l42 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l43 sig_type=std_logic lab=vss}
T {RLS1: 0.23 V shift at 1 uA with RLS2, MD4's Vsg goes below zero at ff_hot} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RLS2 W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l44 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l45 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {RLS2: second half, vbd stays 75 mV above MB4's Vdsat at ss_cold} 2040 140 0 0 0.2 0.2 {}
T {Power-down clamps} 200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MCA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l47 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 180 400 0 1 {name=l48 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {MCA: va to vss in power-down, standard Vt and L 0.5 for low leakage onto va} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 400 0 0 {name=MCB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l52 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 580 430 0 0 {name=l53 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {MCB: vb to vdd in power-down, standard Vt and L 0.5 for low leakage onto vb} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 400 0 1 {name=l56 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 940 430 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 940 400 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {inverter: static level, minimum size} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l59 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l60 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {inverter: static level, minimum size} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MSH L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l63 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l64 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l65 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {MSH: opens the level shift in power-down, so the clamped vb drives no current into MD4's drain; 0.3 kohm against RLS's 240 kohm} 1680 340 0 0 0.2 0.2 {}
