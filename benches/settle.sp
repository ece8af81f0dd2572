* settling of the unity-gain follower after a 10 mV step, into the 0.1 % band to the end of a 4 us run
Xdut inp out out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 pulse({vcm} {vcm + 0.01} 0 1n 1n 10u 20u)
cout out 0 {cload}

.control
set noaskquit
tran 0.5n 4u 0 0.5n
let t = time
let n = length(t)
* the band sits around the output before the step moved by the step, so an offset cancels
let start = v(out)[0]
let target = start + 0.01
let band = 0.001 * 0.01
let last = 0
let k = 0
while k < n
  if abs(v(out)[k] - target) > band
    let last = k
  end
  let k = k + 1
end
let tend = t[n - 1]
* the time the output last leaves the band, between its two samples
if last < n - 1
  let a = abs(v(out)[last] - target) - band
  let b = abs(v(out)[last + 1] - target) - band
  let settle = t[last] + a / (a - b) * (t[last + 1] - t[last])
else
  let settle = tend
end
* still outside the band in the last tenth of the run: it never settled, and the end of the run is printed
if settle > 0.9 * tend
  let settle = tend
end
let settle = settle * 1e9
echo "settle_ns = $&settle"
.endc
.end
