* quiescent supply current of the unity-gain follower at vcm
Xdut inp out out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cout out 0 {cload}

.control
set noaskquit
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
.endc
.end
