* input-referred voltage noise of the unity-gain follower
Xdut inp out out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
cout out 0 {cload}

.control
set noaskquit
noise v(out) vin dec 10 100 1meg
setplot noise1
let f = real(frequency)
let vn = inoise_spectrum
let n = length(f)
* the sweep holds each decade exactly; the point is found by its frequency
foreach label 1k 10k 100k
  let target = $label
  let k = 0
  let found = -1
  while k < n
    if abs(f[k] / target - 1) < 1e-6
      let found = k
    end
    let k = k + 1
  end
  if found < 0
    echo "noise: no point at $label Hz"
    quit 1
  end
  let value = vn[found] * 1e9
  echo "vn_{$label}_nv = $&value"
end
.endc
.end
