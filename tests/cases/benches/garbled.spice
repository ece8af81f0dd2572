* an amplifier whose transconductance has no value
.subckt opamp inp inn out vdd vss
g1 vss a inp inn
r1 a vss 31.6meg
c1 a vss 10.6p
eout out vss a vss 1
.ends
