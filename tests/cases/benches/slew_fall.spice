* a follower slewing at 10 uA rising and 4 uA falling into 1 pF, with -3 mV in series with the positive input
.subckt opamp inp inn out vdd vss
.param gm=10m rise=10u fall=4u
vos p inp -3m
bslew vss a i = max(-fall, min(rise, gm * v(p, inn)))
r1 a vss 1g
c1 a vss 1p
eout out vss a vss 1
.ends
