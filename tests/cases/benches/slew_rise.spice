* a follower slewing at 5 uA rising and 10 uA falling into 1 pF, with 2 mV in series with the positive input
.subckt opamp inp inn out vdd vss
.param gm=10m rise=5u fall=10u
vos p inp 2m
bslew vss a i = max(-fall, min(rise, gm * v(p, inn)))
r1 a vss 1g
c1 a vss 1p
eout out vss a vss 1
.ends
