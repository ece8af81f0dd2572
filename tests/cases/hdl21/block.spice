* the small case of the Hdl21 test, in the form of the plain writer

.subckt tail d g vss
XM1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8.19 L=8 nf=1 ad=2.375 as=2.375 pd=16.96 ps=16.96
.ends

.subckt block vdd vss inp out
XM1 x1 inp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=60 L=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
XM2 out x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20.48 L=2 nf=4 ad=2.97 as=4.454 pd=21.64 ps=32.46
XR1 x1 out vss sky130_fd_pr__res_xhigh_po_1p41 L=7.89
XC1_0 out x1 sky130_fd_pr__cap_mim_m3_1 W=21.86 L=21.86
XC1_1 out x1 sky130_fd_pr__cap_mim_m3_1 W=21.86 L=21.86
Xtail x1 inp vss tail
.ends
