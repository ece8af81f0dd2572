* ccomp, a synthetic extraction of two 20 x 20 um mims for the check of the mim parasitics
.subckt ccomp out x2 y2
X0 out y2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 out x2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 out sub 3e-15
Cw1 out x2 3.8e-14
Cw2 out y2 3.8e-14
Cw3 sub x2 6.5e-15
Cw4 sub y2 6.5e-15
Cw5 x2 y2 5e-16
Rfloat0 sub 0 1e15
Rsubstrate sub 0 1m
.ends ccomp
