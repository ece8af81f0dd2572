* as crossings_first, with the zero pair lower and more damped, so that the last 0 dB crossing has the least margin
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 31.6k
c1 a vss 67p

* pole, and a zero pair from the series r3 l3 c3
g2 vss b a vss 1m
r2 b vss 1meg
r3 b m 7.2k
l3 m n 53.4u
c3 n vss 2.11p

* pole pair
e3 c vss b vss 1
r4 c p 65
l4 p d 170n
c4 d vss 10p

eout out vss d vss 1
.ends
