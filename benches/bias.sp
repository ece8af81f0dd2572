* reference current and start-up leak of the bias cell alone, read through copies of MB1 and MS2 into sources of the bench
.include benches/bias.copies.spice
Xdut vdd vss vbp vbn vbn1 vbn2 vbp2 vpf vnf bias
vdd vdd 0 {vdd}
vss vss 0 0

* MB1's copy on the NMOS gate line, its drain held at v(vbn), so it carries the current of the diode leg
Xref dref vbn vss vss mb1_copy
eref dref 0 vbn 0 1

* MS2's copy, its gate held at the start-up node, its drain at v(vbp) and its source at v(vbn), read at the source,
* where MS2 injects into vbn; the copy leaves the cell's lines unloaded
Xleak dleak st sleak vss ms2_copy
edleak dleak 0 vbp 0 1
esleak sleak 0 vbn 0 1
est st 0 xdut.st 0 1

.control
set noaskquit
op
let iref = -i(eref) * 1e6
let leak = i(esleak) * 1e6
echo "iref_ua = $&iref"
echo "leak_ua = $&leak"
.endc
.end
