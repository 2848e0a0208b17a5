v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input and output resistor array} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=r_in_a}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=r_in_b}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=fw}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=hwp}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=hwn}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vcmo}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RIN0 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=r_in_a}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=rin_m0}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RIN1 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l4 sig_type=std_logic lab=rin_m0}
C {devices/lab_pin.sym} 560 30 0 0 {name=l5 sig_type=std_logic lab=r_in_b}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=RIN2 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l7 sig_type=std_logic lab=r_in_a}
C {devices/lab_pin.sym} 920 30 0 0 {name=l8 sig_type=std_logic lab=rin_m1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RIN3 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=rin_m1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=r_in_b}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 0 0 0 {name=RFW0 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l13 sig_type=std_logic lab=fw}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l14 sig_type=std_logic lab=rfw_m0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 1680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RFW1 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l16 sig_type=std_logic lab=rfw_m0}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l17 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RFW2 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l19 sig_type=std_logic lab=fw}
C {devices/lab_pin.sym} 200 230 0 0 {name=l20 sig_type=std_logic lab=rfw_m1}
C {devices/lab_pin.sym} 180 200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 200 0 0 {name=RFW3 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l22 sig_type=std_logic lab=rfw_m1}
C {devices/lab_pin.sym} 560 230 0 0 {name=l23 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 200 0 0 {name=RHP0 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 170 0 0 {name=l25 sig_type=std_logic lab=hwp}
C {devices/lab_pin.sym} 920 230 0 0 {name=l26 sig_type=std_logic lab=rhp_m0}
C {devices/lab_pin.sym} 900 200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=RHP1 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l28 sig_type=std_logic lab=rhp_m0}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l29 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 200 0 0 {name=RHP2 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l31 sig_type=std_logic lab=hwp}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l32 sig_type=std_logic lab=rhp_m1}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RHP3 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l34 sig_type=std_logic lab=rhp_m1}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l35 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RHN0 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l37 sig_type=std_logic lab=hwn}
C {devices/lab_pin.sym} 200 430 0 0 {name=l38 sig_type=std_logic lab=rhn_m0}
C {devices/lab_pin.sym} 180 400 0 1 {name=l39 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 400 0 0 {name=RHN1 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 370 0 0 {name=l40 sig_type=std_logic lab=rhn_m0}
C {devices/lab_pin.sym} 560 430 0 0 {name=l41 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 540 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 400 0 0 {name=RHN2 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 370 0 0 {name=l43 sig_type=std_logic lab=hwn}
C {devices/lab_pin.sym} 920 430 0 0 {name=l44 sig_type=std_logic lab=rhn_m1}
C {devices/lab_pin.sym} 900 400 0 1 {name=l45 sig_type=std_logic lab=vss}
T {unit: 1 kohm, 22 um2 for 0.6 % sigma} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 400 0 0 {name=RHN3 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l46 sig_type=std_logic lab=rhn_m1}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l47 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {2 series x 2 parallel: 89 um2 a resistor} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 400 0 0 {name=RDUM0 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l51 sig_type=std_logic lab=vss}
T {dummy unit at the array end} 1680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RDUM1 W=2.85 L=7.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l54 sig_type=std_logic lab=vss}
T {dummy unit at the array end} 2040 340 0 0 0.2 0.2 {}
