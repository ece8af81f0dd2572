* supply rejection of the unity-gain follower at 1 kHz, a ripple on vdd and then on vss
Xdut inp out out vdd vss opamp
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
vin inp 0 {vcm}
cout out 0 {cload}

.control
set noaskquit
ac lin 1 1k 1k
let pos = -db(v(out))
alter vdd acmag = 0
alter vss acmag = 1
ac lin 1 1k 1k
let neg = -db(v(out))
echo "psrr_pos_1k_db = $&ac1.pos"
echo "psrr_neg_1k_db = $&neg"
.endc
.end
