* one pole slow enough that the follower settles just after the last tenth of the settling run
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6meg
c1 a vss 525p
eout out vss a vss 1
.ends
