* a loop gain of 0.5 at DC that never reaches 0 dB
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 500
c1 a vss 10p
eout out vss a vss 1
.ends
