* dominant pole and a second real pole, whose phase never reaches -180 degrees
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6meg
c1 a vss 10.6p

e2 b vss a vss 1
r2 b c 1k
c2 c vss 6.1p

eout out vss c vss 1
.ends
