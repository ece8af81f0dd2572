* one pole, a fixed current from vdd, and input noise from rn in series with inp and from rq, shaped by cq, added to it
.subckt opamp inp inn out vdd vss
rn inp p 10k
eq m p q vss 1
rq q vss 100k
cq q vss 159p

g1 vss a m inn 1m
r1 a vss 31.6meg
c1 a vss 10.6p
eout out vss a vss 1

idd vdd vss 250u
.ends
