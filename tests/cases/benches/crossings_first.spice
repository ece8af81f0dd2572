* two low poles, a zero pair above the first 0 dB crossing and a lightly damped pole pair that crosses 0 dB twice more
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6k
c1 a vss 42p

* pole, and a zero pair from the series r3 l3 c3
g2 vss b a vss 1m
r2 b vss 1meg
r3 b m 1.33k
l3 m n 21u
c3 n vss 1.33p

* pole pair
e3 c vss b vss 1
r4 c p 44
l4 p d 170n
c4 d vss 10p

eout out vss d vss 1
.ends
