* a follower whose reference starts 35.5 us after the supply ramp, just before the last tenth of the run
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 1g
eout out vss a vss 1
idd vdd vss 90u
xbias vdd vss reference
.ends

.subckt reference vdd vss
.param live=10u settled=10u begin=45.5u finish=45.6u
* ngspice's pwl function goes on along its last segment, so a last point at 1 s holds the current
bref vdd rb i = pwl(time, 0, live, 1n, 0, begin, 0, finish, settled, 1, settled)
rb rb vss 100k
.ends
