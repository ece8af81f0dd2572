* a follower whose reference starts 4 us after the supply ramp and settles 10.5 % under its operating point
.subckt opamp inp inn out vdd vss
g1 vss a inp inn 1m
r1 a vss 1g
eout out vss a vss 1
idd vdd vss 90u
xbias vdd vss reference
.ends

.subckt reference vdd vss
.param live=10u settled=8.95u begin=14u finish=14.1u
* ngspice's pwl function goes on along its last segment, so a last point at 1 s holds the current
bref vdd rb i = pwl(time, 0, live, 1n, 0, begin, 0, finish, settled, 1, settled)
rb rb vss 100k
.ends
