* start-up of the unity-gain follower from a 10 us supply ramp, against the operating point at the full supply
Xdut inp out out vdd vss opamp
* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
vin inp 0 {vcm}
cout out 0 {cload}

.control
set noaskquit
op
* the reference current, as the voltage on the beta multiplier's resistor, and the supply current
let bias_live = v(xdut.xbias.rb)
let supply_live = -i(vdd)

tran 10n 50u
let t = time
let n = length(t)
let bias = v(xdut.xbias.rb) / op1.bias_live
let supply = -i(vdd) / op1.supply_live
let ramp = 10u
let tend = t[n - 1]

* the last sample after the ramp with either figure outside 10 % of the live point
let last = -1
let k = 0
while k < n
  if t[k] >= ramp
    if abs(bias[k] - 1) > 0.1 | abs(supply[k] - 1) > 0.1
      let last = k
    end
  end
  let k = k + 1
end
if last < 0
  let start = 0
else
  if last < n - 1
    let start = t[last + 1] - ramp
  else
    let start = tend - ramp
  end
end
* still outside in the last tenth of the run: it never started, and the end of the run is printed
if start > 0.9 * (tend - ramp)
  let start = tend - ramp
end
let start = start * 1e6
let ratio = bias[n - 1]
echo "start_us = $&start"
echo "iref_ratio = $&ratio"
.endc
.end
