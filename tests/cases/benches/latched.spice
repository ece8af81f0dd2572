* a follower with 2 mV in series with the positive input, whose latch q adds up to 100 mV of offset below
* its high state; ngspice's dc operating point ends q in the unstable state between its low and high ones,
* while the supply ramp lifts q through c1 into the high one, as a power-up would
.subckt opamp inp inn out vdd vss
.param gm=10m g1=1u k=10
vos p inp 2m
bq vss q i = g1 * v(vdd, vss) * (1 + tanh(k * (v(q, vss) - v(vdd, vss) / 2))) / 2
r1 q vss 1meg
c1 q vdd 100p
bdiff vss a i = gm * (v(p, inn) + 0.1 * (1 - v(q, vss) / max(v(vdd, vss), 0.1)))
r2 a vss 1g
c2 a vss 1p
eout out vss a vss 1
.ends
