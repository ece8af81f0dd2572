* beta-multiplier resistor between a and b, dummies at vss

.subckt rbias a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=6
.ends
