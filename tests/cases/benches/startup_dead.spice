* a follower whose reference current is live at the operating point and stays at a tenth of it in the transient
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 1g
eout out vss a vss 1
idd vdd vss 90u
xbias vdd vss reference
.ends

.subckt reference vdd vss
.param live=10u dead=1u
* ngspice's pwl function goes on along its last segment, so a last point at 1 s holds the current
bref vdd rb i = pwl(time, 0, live, 1n, dead, 1, dead)
rb rb vss 100k
.ends
