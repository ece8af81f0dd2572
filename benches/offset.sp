* input offset of the unity-gain follower at vcm, one mismatch sample a run
Xdut inp out out vdd vss opamp
* the offset is read at the end of a supply ramp, not from a dc operating point, since a mismatch sample of
* the beta multiplier can hold a false dc solution (vbp below vss) that no power-up reaches
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
vin inp 0 {vcm}
cout out 0 {cload}

.control
set noaskquit
tran 20n 30u
let last = length(time) - 1
let vos = (v(out)[last] - v(inp)[last]) * 1e3
echo "vos_mv = $&vos"
.endc
.end
