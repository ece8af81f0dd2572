* slew of the unity-gain follower, a step from 0.8 V to 1.5 V and back, 20 % to 80 % of each edge
Xdut inp out out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 pulse(0.8 1.5 1u 1n 1n 2u 4u)
cout out 0 {cload}

.control
set noaskquit
tran 1n 5u 0 1n

* levels before each edge, so that an offset cancels
meas tran low find v(out) at=1u
meas tran high find v(out) at=3u
let swing = high - low
let low20 = low + 0.2 * swing
let low80 = low + 0.8 * swing
let high20 = high - 0.2 * swing
let high80 = high - 0.8 * swing

meas tran rise20 when v(out)=$&low20 rise=1 td=1u
meas tran rise80 when v(out)=$&low80 rise=1 td=1u
meas tran fall20 when v(out)=$&high20 fall=1 td=3u
meas tran fall80 when v(out)=$&high80 fall=1 td=3u

let rise = 0.6 * swing / (rise80 - rise20) / 1e6
let fall = 0.6 * swing / (fall80 - fall20) / 1e6
let slower = rise
if fall < rise
  let slower = fall
end
echo "slew_rise_vus = $&rise"
echo "slew_fall_vus = $&fall"
echo "slew_vus = $&slower"
.endc
.end
