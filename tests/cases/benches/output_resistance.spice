* the three-pole amplifier behind an output resistance, which the load capacitance makes a fourth pole of the loop
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6meg
c1 a vss 10.6p

e2 b vss a vss 1
r2 b m 530
l2 m c 1.4u
c2 c vss 10p

e3 d vss c vss 1
rout d out 100
.ends
