* saturation margins of the signal path, idle currents and level of D
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

* Circuit temperature as a node, for 4 kT/q
Btemp temp_c 0 V=temper

* Copies of the labelled nets of rect_cell and mirror_bank
* The drawn cells are simulated extracted, where devices are renumbered and
* their operating points can't be probed. Each drawn device therefore has a
* shadow here: the same kit device, W, L and fingers, with its terminals driven
* by these ideal copies, so it sees the same Vgs, Vds and Vbs and reports the
* same Vdsat. Its current is carried by the copies, not by the circuit. The Z
* copies in the ccii, a schematic, are probed directly.
Ecopy_s copy_s 0 xmacro.xcore.s 0 1
Ecopy_rect_va copy_rect_va 0 xmacro.xcore.xrect.va 0 1
Ecopy_d copy_d 0 xmacro.xcore.d 0 1
Ecopy_n3 copy_n3 0 xmacro.xcore.n3 0 1
Ecopy_rect_vb copy_rect_vb 0 xmacro.xcore.xrect.vb 0 1
Ecopy_ib_bank copy_ib_bank 0 xmacro.xcore.ib_bank 0 1
Ecopy_bank_n6 copy_bank_n6 0 xmacro.xcore.xbank.n6 0 1
Ecopy_bank_y6 copy_bank_y6 0 xmacro.xcore.xbank.y6 0 1
Ecopy_bank_vcn copy_bank_vcn 0 xmacro.xcore.xbank.vcn 0 1
Ecopy_bank_y6f copy_bank_y6f 0 xmacro.xcore.xbank.y6f 0 1
Ecopy_fw copy_fw 0 fw 0 1
Ecopy_bank_y6p copy_bank_y6p 0 xmacro.xcore.xbank.y6p 0 1
Ecopy_hwp copy_hwp 0 hwp 0 1
Ecopy_bank_y2 copy_bank_y2 0 xmacro.xcore.xbank.y2 0 1
Ecopy_bank_vcn2 copy_bank_vcn2 0 xmacro.xcore.xbank.vcn2 0 1
Ecopy_bank_y2s copy_bank_y2s 0 xmacro.xcore.xbank.y2s 0 1
Ecopy_bank_y2h copy_bank_y2h 0 xmacro.xcore.xbank.y2h 0 1
Ecopy_bank_g4 copy_bank_g4 0 xmacro.xcore.xbank.g4 0 1
Ecopy_bank_g1 copy_bank_g1 0 xmacro.xcore.xbank.g1 0 1
Ecopy_bank_x1 copy_bank_x1 0 xmacro.xcore.xbank.x1 0 1
Ecopy_bank_vcp1 copy_bank_vcp1 0 xmacro.xcore.xbank.vcp1 0 1
Ecopy_bank_x1f copy_bank_x1f 0 xmacro.xcore.xbank.x1f 0 1
Ecopy_bank_x1h copy_bank_x1h 0 xmacro.xcore.xbank.x1h 0 1
Ecopy_bank_h3 copy_bank_h3 0 xmacro.xcore.xbank.h3 0 1
Ecopy_bank_y3 copy_bank_y3 0 xmacro.xcore.xbank.y3 0 1
Ecopy_bank_y3n copy_bank_y3n 0 xmacro.xcore.xbank.y3n 0 1
Ecopy_hwn copy_hwn 0 hwn 0 1
Ecopy_bank_x4 copy_bank_x4 0 xmacro.xcore.xbank.x4 0 1
Ecopy_bank_vcp copy_bank_vcp 0 xmacro.xcore.xbank.vcp 0 1
Ecopy_bank_x4p copy_bank_x4p 0 xmacro.xcore.xbank.x4p 0 1
Ecopy_bank_x4n copy_bank_x4n 0 xmacro.xcore.xbank.x4n 0 1

* Shadows of the conducting rectifier devices and every mirror main and cascode
Xshadow_md1 copy_s copy_rect_va copy_d 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_md3 copy_n3 copy_rect_vb copy_d copy_d sky130_fd_pr__pfet_01v8_lvt L=0.6 W=63 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_ms5a copy_n3 copy_ib_bank vdd vdd sky130_fd_pr__pfet_01v8 L=2.8 W=56 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_ms5b copy_n3 copy_ib_bank vdd vdd sky130_fd_pr__pfet_01v8 L=2.8 W=56 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_ms6 copy_bank_n6 copy_ib_bank vdd vdd sky130_fd_pr__pfet_01v8 L=2.8 W=56 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6in copy_bank_y6 copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6inc copy_bank_n6 copy_bank_vcn copy_bank_y6 0 sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6fa copy_bank_y6f copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6fb copy_bank_y6f copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6fc copy_fw copy_bank_vcn copy_bank_y6f 0 sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6pa copy_bank_y6p copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6pb copy_bank_y6p copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m6pc copy_hwp copy_bank_vcn copy_bank_y6p 0 sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m2in copy_bank_y2 copy_n3 0 0 sky130_fd_pr__nfet_01v8 L=3.75 W=60 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m2inc copy_n3 copy_bank_vcn2 copy_bank_y2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m2s copy_bank_y2s copy_n3 0 0 sky130_fd_pr__nfet_01v8 L=3.75 W=60 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m2sc copy_s copy_bank_vcn2 copy_bank_y2s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m2h copy_bank_y2h copy_n3 0 0 sky130_fd_pr__nfet_01v8 L=3.75 W=60 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m2hc copy_bank_g4 copy_bank_vcn2 copy_bank_y2h 0 sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1in copy_bank_x1 copy_bank_g1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1inc copy_s copy_bank_vcp1 copy_bank_x1 vdd sky130_fd_pr__pfet_01v8 L=0.65 W=390 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1f copy_bank_x1f copy_bank_g1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1fc copy_fw copy_bank_vcp1 copy_bank_x1f vdd sky130_fd_pr__pfet_01v8 L=0.65 W=390 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1h copy_bank_x1h copy_bank_g1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1hc copy_bank_h3 copy_bank_vcp1 copy_bank_x1h vdd sky130_fd_pr__pfet_01v8 L=0.65 W=390 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1g vdd copy_s copy_bank_g1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1gs1 copy_bank_vcp1 copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1gs2 copy_bank_vcp1 copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1gs3 copy_bank_vcp1 copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1gs4 copy_bank_vcp1 copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m1gs5 copy_bank_vcp1 copy_bank_n6 0 0 sky130_fd_pr__nfet_01v8 L=2.8 W=28 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m3in copy_bank_y3 copy_bank_h3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m3inc copy_bank_h3 copy_bank_vcn copy_bank_y3 0 sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m3n copy_bank_y3n copy_bank_h3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m3nc copy_hwn copy_bank_vcn copy_bank_y3n 0 sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m4in copy_bank_x4 copy_bank_g4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m4inc copy_bank_g4 copy_bank_vcp copy_bank_x4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m4p copy_bank_x4p copy_bank_g4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m4pc copy_hwp copy_bank_vcp copy_bank_x4p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m4n copy_bank_x4n copy_bank_g4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xshadow_m4nc copy_hwn copy_bank_vcp copy_bank_x4n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Saved nodes and operating points
.save v(fw) v(vcmo) v(vdd) v(temp_c) v(xmacro.xcore.d) v(xmacro.xcore.vrect)
.save v(xmacro.xcore.xrect.va) v(xmacro.xcore.xrect.vbd)
.save @m.xmacro.xcore.xccii.xmpz.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmacro.xcore.xccii.xmpz.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmacro.xcore.xccii.xmpz.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xmacro.xcore.xccii.xmpzc.msky130_fd_pr__pfet_01v8[vds] @m.xmacro.xcore.xccii.xmpzc.msky130_fd_pr__pfet_01v8[vdsat] @m.xmacro.xcore.xccii.xmpzc.msky130_fd_pr__pfet_01v8[id]
.save @m.xmacro.xcore.xccii.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmacro.xcore.xccii.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmacro.xcore.xccii.xmnz.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xmacro.xcore.xccii.xmnzc.msky130_fd_pr__nfet_01v8[vds] @m.xmacro.xcore.xccii.xmnzc.msky130_fd_pr__nfet_01v8[vdsat] @m.xmacro.xcore.xccii.xmnzc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_md1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xshadow_md1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xshadow_md1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xshadow_md3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_md3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xshadow_md3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xshadow_ms5a.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_ms5a.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_ms5a.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_ms5b.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_ms5b.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_ms5b.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_ms6.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_ms6.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_ms6.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m6in.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6in.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6in.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6inc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6inc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6inc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6fa.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6fa.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6fa.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6fb.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6fb.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6fb.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6fc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6fc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6fc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6pa.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6pa.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6pa.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6pb.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6pb.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6pb.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m6pc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m6pc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m6pc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m2in.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m2in.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m2in.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m2inc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m2inc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m2inc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m2s.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m2s.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m2s.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m2sc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m2sc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m2sc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m2h.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m2h.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m2h.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m2hc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m2hc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m2hc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m1in.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m1in.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m1in.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m1inc.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m1inc.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m1inc.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m1f.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m1f.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m1f.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m1fc.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m1fc.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m1fc.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m1h.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m1h.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m1h.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m1hc.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m1hc.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m1hc.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m1g.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xshadow_m1g.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xshadow_m1g.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xshadow_m1gs1.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m1gs1.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m1gs1.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m1gs2.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m1gs2.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m1gs2.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m1gs3.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m1gs3.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m1gs3.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m1gs4.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m1gs4.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m1gs4.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m1gs5.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m1gs5.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m1gs5.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m3in.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m3in.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m3in.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m3inc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m3inc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m3inc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m3n.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m3n.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m3n.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m3nc.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_m3nc.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_m3nc.msky130_fd_pr__nfet_01v8[id]
.save @m.xshadow_m4in.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m4in.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m4in.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m4inc.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m4inc.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m4inc.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m4p.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m4p.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m4p.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m4pc.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m4pc.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m4pc.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m4n.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m4n.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m4n.msky130_fd_pr__pfet_01v8[id]
.save @m.xshadow_m4nc.msky130_fd_pr__pfet_01v8[vds] @m.xshadow_m4nc.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_m4nc.msky130_fd_pr__pfet_01v8[id]

.control
* zero input
op
write headroom_zero.raw

* positive peak, MD3 and the PMOS Z copy conduct
alterparam offset=0.1
reset
op
write headroom_positive.raw

* negative peak, MD1 and the NMOS Z copy conduct
alterparam offset=-0.1
reset
op
write headroom_negative.raw
.endc
.end
