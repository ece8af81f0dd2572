* one pole behind an undamped L-C on the input, so that the follower rings for the whole run
.subckt opamp inp inn out vdd vss
e1 b vss inp vss 1
l1 b c 1u
c1 c vss 253p

g1 vss a c inn 1m
r1 a vss 31.6meg
c2 a vss 10.6p
eout out vss a vss 1
.ends
