v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=s}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=n3}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=fw}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=hwp}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=hwn}
C {devices/iopin.sym} -300 -460 0 0 {name=p8 lab=ib_bank}
T {bias diode: 10 uA unit of 157 um2, ib_bank above 0.45 V at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 L=2.8 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_bank}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ib_bank}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {CM5: two units give I_S, twice the first area for the standing-current match} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MS5A L=2.8 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ib_bank}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=n3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {CM5: second unit} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MS5B L=2.8 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ib_bank}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=n3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {CM6 feed: one unit, same Vsd as CM5} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS6 L=2.8 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib_bank}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=n6}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {vcn feed: one unit, charges the NMOS cascode gates on wake-up} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MBN L=2.8 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib_bank}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vcn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {vcp sink: half of CM6 input, 5 uA} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MBP L=2.8 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=n6}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 lab=vss}
T {vcp diode: 2/3 at 5 uA, CM4 mains near 0.45 V at rest} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MCP L=3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l26 lab=vcp}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l28 lab=vdd}
T {CM6 in: 78 um2 units for the standing-current match, small enough for wake-up} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M6IN L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l29 lab=y6}
C {devices/lab_pin.sym} -20 250 0 0 {name=l30 lab=n6}
C {devices/lab_pin.sym} 20 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l32 lab=vss}
T {CM6 in cascode: half of output cascode, same density} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M6INC L=0.5 W=75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l33 lab=n6}
C {devices/lab_pin.sym} 380 250 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 420 280 0 0 {name=l35 lab=y6}
C {devices/lab_pin.sym} 420 250 0 0 {name=l36 lab=vss}
T {CM6 fw: two units sink I_S} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M6FA L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l37 lab=y6f}
C {devices/lab_pin.sym} 780 250 0 0 {name=l38 lab=n6}
C {devices/lab_pin.sym} 820 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l40 lab=vss}
T {CM6 fw: second unit} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M6FB L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=y6f}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=n6}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=vss}
T {CM6 fw cascode: 150/0.5, small gate load on vcn} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M6FC L=0.5 W=150 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l45 lab=fw}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l47 lab=y6f}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l48 lab=vss}
T {CM6 hwp: two units sink I_S} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M6PA L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l49 lab=y6p}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l50 lab=n6}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l52 lab=vss}
T {CM6 hwp: second unit} 2440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M6PB L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l53 lab=y6p}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l54 lab=n6}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l56 lab=vss}
T {CM6 hwp cascode: 150/0.5} 2840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=M6PC L=0.5 W=150 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l57 lab=hwp}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l59 lab=y6p}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l60 lab=vss}
T {CM2 in: standard Vt; L 3.75 because the lobe match at the peak goes as 1/L, 225 um2 as the 10 MHz pole allows} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2IN L=3.75 W=60 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l61 lab=y2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l62 lab=n3}
C {devices/lab_pin.sym} 20 530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l64 lab=vss}
T {CM2 in cascode: 300/0.5 on vcn2, its small Vdsat leaves room for CM2 in at rest} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M2INC L=0.5 W=300 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l65 lab=n3}
C {devices/lab_pin.sym} 380 500 0 0 {name=l66 lab=vcn2}
C {devices/lab_pin.sym} 420 530 0 0 {name=l67 lab=y2}
C {devices/lab_pin.sym} 420 500 0 0 {name=l68 lab=vss}
T {CM2 out to s: matched to CM2 in} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M2S L=3.75 W=60 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l69 lab=y2s}
C {devices/lab_pin.sym} 780 500 0 0 {name=l70 lab=n3}
C {devices/lab_pin.sym} 820 530 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 500 0 0 {name=l72 lab=vss}
T {CM2 out to s cascode: matched to CM2 in cascode} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M2SC L=0.5 W=300 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 lab=s}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l74 lab=vcn2}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l75 lab=y2s}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 lab=vss}
T {CM2 out to CM4: full size keeps the 1:1 ratio} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M2H L=3.75 W=60 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l77 lab=y2h}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l78 lab=n3}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l80 lab=vss}
T {CM2 out to CM4 cascode: matched to CM2 in cascode} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M2HC L=0.5 W=300 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l81 lab=g4}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l82 lab=vcn2}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l83 lab=y2h}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l84 lab=vss}
T {CM1 in: standard Vt, 120 um2 for the standing-current match; its Vsg less the follower's Vgs is the room of the input stack} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M1IN L=2 W=60 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l86 lab=g1}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l87 lab=x1}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l88 lab=vdd}
T {CM1 in cascode: 390/0.65, longer peaks at ss_cold, shorter raises the hot pedestals} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=M1INC L=0.65 W=390 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l89 lab=x1}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l90 lab=vcp1}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l91 lab=s}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l92 lab=vdd}
T {CM1 fw: copy of CM1 in} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M1F L=2 W=60 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l94 lab=g1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l95 lab=x1f}
C {devices/lab_pin.sym} 20 750 0 0 {name=l96 lab=vdd}
T {CM1 fw cascode: matched to CM1 in cascode} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M1FC L=0.65 W=390 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l97 lab=x1f}
C {devices/lab_pin.sym} 380 750 0 0 {name=l98 lab=vcp1}
C {devices/lab_pin.sym} 420 780 0 0 {name=l99 lab=fw}
C {devices/lab_pin.sym} 420 750 0 0 {name=l100 lab=vdd}
T {CM1 out to CM3: copy of CM1 in} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=M1H L=2 W=60 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 780 750 0 0 {name=l102 lab=g1}
C {devices/lab_pin.sym} 820 780 0 0 {name=l103 lab=x1h}
C {devices/lab_pin.sym} 820 750 0 0 {name=l104 lab=vdd}
T {CM1 out to CM3 cascode: matched to CM1 in cascode} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M1HC L=0.65 W=390 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l105 lab=x1h}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l106 lab=vcp1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l107 lab=h3}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l108 lab=vdd}
T {CM3 in: 96 um2, 20 to 120 uA} 1640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=M3IN L=2 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l109 lab=y3}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l110 lab=h3}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l112 lab=vss}
T {CM3 in cascode: wide-swing, 150/0.5} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=M3INC L=0.5 W=150 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l113 lab=h3}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l114 lab=vcn}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l115 lab=y3}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l116 lab=vss}
T {CM3 hwn: copy of CM3 in} 2440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=M3N L=2 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l117 lab=y3n}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l118 lab=h3}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l120 lab=vss}
T {CM3 hwn cascode: 150/0.5, hwn down to 0.8 V} 2840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 750 0 0 {name=M3NC L=0.5 W=150 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l121 lab=hwn}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l122 lab=vcn}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l123 lab=y3n}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l124 lab=vss}
T {CM4 in: wide for headroom of CM2 out at 120 uA} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M4IN L=1 W=120 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l126 lab=g4}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l127 lab=x4}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l128 lab=vdd}
T {CM4 in cascode: wide-swing} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M4INC L=0.5 W=300 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l129 lab=x4}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l130 lab=vcp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l131 lab=g4}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l132 lab=vdd}
T {CM4 hwp: copy of CM4 in} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M4P L=1 W=120 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l134 lab=g4}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l135 lab=x4p}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l136 lab=vdd}
T {CM4 hwp cascode: hwp up to 1.0 V} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M4PC L=0.5 W=300 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l137 lab=x4p}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 lab=vcp}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l139 lab=hwp}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l140 lab=vdd}
T {CM4 hwn: copy of CM4 in} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=M4N L=1 W=120 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l142 lab=g4}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l143 lab=x4n}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l144 lab=vdd}
T {CM4 hwn cascode: as the hwp cascode, hwn down to 0.8 V} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M4NC L=0.5 W=300 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l145 lab=x4n}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l146 lab=vcp}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l147 lab=hwn}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l148 lab=vdd}
T {enable source: half unit, beats MEW at ff_hot} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MEN L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l150 lab=ib_bank}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l151 lab=en}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l152 lab=vdd}
T {enable pull-down: weak, L=8 (L=20 fails at ss), wins with ib_bank at vdd} 2840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MEW L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l153 lab=en}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l154 lab=ib_bank}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l156 lab=vss}
T {enable inverter: small, static level} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l159 lab=enb}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l160 lab=vdd}
T {enable inverter: small, static level} 440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l161 lab=enb}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l162 lab=en}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l164 lab=vss}
T {clamp s to vdd in power-down} 840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1250 0 0 {name=MKS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l166 lab=en}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l167 lab=s}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l168 lab=vdd}
T {clamp CM4 gate to vdd in power-down} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MK4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l171 lab=g4}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l172 lab=vdd}
T {clamp vcp to vdd in power-down} 1640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1250 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l175 lab=vcp}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l176 lab=vdd}
T {clamp n3 to vss in power-down} 2040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l177 lab=n3}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l178 lab=enb}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l180 lab=vss}
T {clamp CM3 gate to vss in power-down} 2440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1250 0 0 {name=MK3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l181 lab=h3}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l182 lab=enb}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2420 1250 0 0 {name=l184 lab=vss}
T {clamp CM6 gate to vss in power-down} 2840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1250 0 0 {name=MK6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1220 0 0 {name=l185 lab=n6}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=l186 lab=enb}
C {devices/lab_pin.sym} 2820 1280 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2820 1250 0 0 {name=l188 lab=vss}
T {clamp vcn to vss in power-down} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MKN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l189 lab=vcn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l190 lab=enb}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l192 lab=vss}
T {vcn2 feed: one unit} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MBN2 L=2.8 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l194 lab=ib_bank}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l195 lab=vcn2}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l196 lab=vdd}
T {vcn replica: CM3 and CM6 cascode at their density, so vcn follows their Vgs} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MCR L=0.5 W=75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l197 lab=vcn}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l198 lab=vcn}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l199 lab=vcb}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l200 lab=vss}
T {vcn lvt diode: sets the CM3 and CM6 main Vds, which falls when hot with the room of CM3 in} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MCL L=1 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l201 lab=vcb}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l202 lab=vcb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l204 lab=vss}
T {vcn2 diode: near its zero-TC density, because CM4's gate bounds the CM2 window when cold and CM2 in when hot; L 5 lifts vcn2 for the Vdsat of the long CM2 mains at the peak} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MCN L=5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l205 lab=vcn2}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l206 lab=vcn2}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l208 lab=vss}
T {clamp vcn2 to vss in power-down} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MKN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l209 lab=vcn2}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l210 lab=enb}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l212 lab=vss}
T {clamp CM1 gate to vdd in power-down} 2440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MKG L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l214 lab=en}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l215 lab=g1}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l216 lab=vdd}
T {CM1 gate follower: wide lvt, its Vgs at 50 uA sets s above the CM1 gate} 2840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1500 0 0 {name=M1G L=0.5 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l218 lab=s}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l219 lab=g1}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l220 lab=vss}
T {follower sink: five CM6 units, 50 uA} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=M1GS1 L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l221 lab=vcp1}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l222 lab=n6}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l224 lab=vss}
T {follower sink unit} 440 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=M1GS2 L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1720 0 0 {name=l225 lab=vcp1}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l226 lab=n6}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 420 1750 0 0 {name=l228 lab=vss}
T {follower sink unit} 840 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=M1GS3 L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l229 lab=vcp1}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l230 lab=n6}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 820 1750 0 0 {name=l232 lab=vss}
T {follower sink unit} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=M1GS4 L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l233 lab=vcp1}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l234 lab=n6}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l236 lab=vss}
T {follower sink unit} 1640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=M1GS5 L=2.8 W=28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1720 0 0 {name=l237 lab=vcp1}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l238 lab=n6}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l240 lab=vss}
T {s load: 200 um2 holds the follower pole out of the CM1 loop, peaking under 0.6 dB} 2040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1750 0 0 {name=MCS L=4 W=50 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l242 lab=s}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l244 lab=vss}
T {vcp1 below the CM1 gate by the follower current, CM1 mains near 0.3 V at rest} 2480 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 2050 0 0 {name=R1G W=0.35 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 2020 0 0 {name=l245 lab=g1}
C {devices/lab_pin.sym} 2440 2080 0 0 {name=l246 lab=vcp1}
C {devices/lab_pin.sym} 2420 2050 0 0 {name=l247 lab=vss}
