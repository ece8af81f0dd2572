* input pair: two pfet_g5v0d10v5 in a 2-D common centroid, in their own well tied to s
* inp drives x2, the fold node of the output leg, because the output stage inverts

.subckt pair inp inn x1 x2 s vss
XM1 x1 inn s s sky130_fd_pr__pfet_g5v0d10v5 W=320 L=2 nf=16
XM2 x2 inp s s sky130_fd_pr__pfet_g5v0d10v5 W=320 L=2 nf=16
.ends
