* compensation capacitors: cc1 from out to x2, cc2 from out to y2, top plates at out

.subckt ccomp out x2 y2
XC1 out x2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC2 out y2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends
