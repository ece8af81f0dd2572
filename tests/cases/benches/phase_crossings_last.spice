* a strong resonant path beside the three-pole amplifier, whose last -180 degree crossing has the least margin
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6meg
c1 a vss 10.6p

e2 b vss a vss 1
r2 b m 530
l2 m c 1.4u
c2 c vss 10p

* band-pass path
ex x vss inp inn 1
l5 x q 28.1n
c5 q r 10p
r5 r vss 26.5

* sum of the two paths
eout out s c vss 1
es s vss r vss -0.3
.ends
