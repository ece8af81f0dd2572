* input offset of the unity-gain follower at vcm, one mismatch sample a run
Xdut inp out out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cout out 0 {cload}

.control
set noaskquit
op
let vos = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos"
.endc
.end
