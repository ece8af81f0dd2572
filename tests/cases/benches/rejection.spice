* one pole, vdd reaching the positive input at 1/1000 and vss at 1/30000, and the inputs' mean at a gain of its own
.subckt opamp inp inn out vdd vss
edd p inp vdd 0 1m
ess q p vss 0 33.3u

* the amplifier is held to ground, so that vss reaches the output through ess alone
g1 0 a q inn 1m
gp 0 a q 0 50n
gn 0 a inn 0 50n
r1 a 0 1g
c1 a 0 10p
eout out 0 a 0 1
.ends
