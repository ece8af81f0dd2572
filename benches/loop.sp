* loop gain of the unity-gain follower, broken at out by Middlebrook's double injection
Xdut inp inn o vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
* the probe: vinj in series from the output pin o to the return side x, iinj into x
vinj x o dc 0 ac 1
iinj 0 x dc 0 ac 0
vfb x inn 0
cout x 0 {cload}

.control
set noaskquit
ac dec 50 1 10g
let vx = v(x)
let vo = v(o)
alter iinj acmag = 1
alter vinj acmag = 0
ac dec 50 1 10g
let tv = -ac1.vo / ac1.vx
let iy = i(vinj)
* Middlebrook's (tv ti - 1) / (tv + ti + 2) with ti = iy / (1 - iy), multiplied through by 1 - iy, so that an output of no impedance (iy = 1) stays finite
let t = (tv * iy + iy - 1) / (tv + 2 - tv * iy - iy)
let f = real(frequency)
let mag = db(t)
let phase = 180 / pi * cph(t)
let n = length(f)

* dc gain at the lowest frequency
let gain = mag[0]
echo "gain_db = $&gain"

* 0 dB crossings, either way, with the phase interpolated in log frequency
let ncross = 0
let pm = 1e9
let ugf = 0
let k = 1
while k < n
  let a = mag[k - 1]
  let b = mag[k]
  if (a >= 0 & b < 0) | (a < 0 & b >= 0)
    let s = a / (a - b)
    let lf = log10(f[k - 1]) + s * (log10(f[k]) - log10(f[k - 1]))
    let p = phase[k - 1] + s * (phase[k] - phase[k - 1])
    let m = 180 + p
    if ncross = 0
      let ugf = 10 ^ lf
    end
    if m < pm
      let pm = m
    end
    let ncross = ncross + 1
  end
  let k = k + 1
end
if ncross = 0
  echo "loop: the loop gain never crosses 0 dB"
  quit 1
end
let ugfm = ugf / 1e6
echo "ugf_mhz = $&ugfm"
echo "pm_deg = $&pm"
echo "crossings = $&ncross"

* -180 degree crossings, either way; the least attenuation among them
let ngm = 0
let gm = 1e9
let k = 1
while k < n
  let a = phase[k - 1] + 180
  let b = phase[k] + 180
  if (a >= 0 & b < 0) | (a < 0 & b >= 0)
    let s = a / (a - b)
    let g = -(mag[k - 1] + s * (mag[k] - mag[k - 1]))
    if g < gm
      let gm = g
    end
    let ngm = ngm + 1
  end
  let k = k + 1
end
* the phase never reaches -180 degrees: the attenuation at the top of the sweep, a lower bound
if ngm = 0
  let gm = -mag[n - 1]
end
echo "gm_db = $&gm"
echo "phase_crossings = $&ngm"
.endc
.end
