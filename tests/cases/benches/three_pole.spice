* dominant pole and a complex pair, about 90 dB, 15 MHz, 60 degrees and 12 dB of gain margin
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6meg
c1 a vss 10.6p

* complex pair
e2 b vss a vss 1
r2 b m 530
l2 m c 1.4u
c2 c vss 10p

eout out vss c vss 1
.ends
