* a follower whose reference current is always live and whose own supply current starts 3 us after the supply ramp
.subckt opamp inp inn out vdd vss
.param live=90u begin=13u finish=13.1u
g1 vss a inp inn 1m
r1 a vss 1g
eout out vss a vss 1
* ngspice's pwl function goes on along its last segment, so a last point at 1 s holds the current
bdd vdd vss i = pwl(time, 0, live, 1n, 0, begin, 0, finish, live, 1, live)
xbias vdd vss reference
.ends

.subckt reference vdd vss
iref vdd rb 10u
rb rb vss 100k
.ends
