* MB1 as a diode fed by i0 and i1, and MS2 passing i1 from vbp to vbn with its gate held on
.subckt bias vdd vss vbp vbn vbn1 vbn2 vbp2 vpf vnf
i0 vdd vbn 4u
i1 vdd vbp 1u
xmb1 vbn vbn vss vss mb1_copy
xms2 vbp st vbn vss ms2_copy
vst st vss 2.5

* lines that the bench does not read
rbn1 vbn1 vss 1meg
rbn2 vbn2 vss 1meg
rnf vnf vss 1meg
rbp2 vdd vbp2 1meg
rpf vdd vpf 1meg
.ends
