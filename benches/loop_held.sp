* loop gain of the follower with every bias line held to its rail by 10 nF, a diagnosis that holds no row
cheld1 xdut.vbp vdd 10n
cheld2 xdut.vbp2 vdd 10n
cheld3 xdut.vbn1 vss 10n
cheld4 xdut.vbn2 vss 10n
cheld5 xdut.vpf vss 10n
cheld6 xdut.vnf vss 10n
.include benches/loop.sp
