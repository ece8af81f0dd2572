# specification of the 3.3 V folded-cascode class-AB op-amp, low-offset variant
# the offset sigma limit is 1.2 mV instead of the 1.5 mV of the locked specification, and nothing else changes
# every binding row holds at every corner, after extraction, with a 5 pF load

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -40
res = "high"
cap = "high"
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125
res = "high"
cap = "high"
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40
res = "low"
cap = "low"
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 125
res = "low"
cap = "low"
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.3
temp = -40
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 3.3
temp = 125
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 3.3
temp = -40
params = {cload = 5e-12, vcm = 1.65}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 3.3
temp = 125
params = {cload = 5e-12, vcm = 1.65}

# binding rows

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 75
unit = "dB"
about = "open-loop DC gain, read from the loop gain of the unity-gain follower"

[[spec]]
name = "unity_gain_frequency"
figure = "loop.ugf_mhz"
min = 10
unit = "MHz"
about = "frequency where the loop gain of the unity-gain follower crosses 0 dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "180 degrees plus the loop-gain phase at the unity-gain frequency"

[[spec]]
name = "input_noise"
figure = "noise.vn_100k_nv"
max = 25
unit = "nV/rtHz"
about = "input-referred voltage noise density at 100 kHz"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 600
unit = "uA"
about = "quiescent current drawn from vdd, bias generator included"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 1.2
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
about = "standard deviation of the input offset voltage over 40 mismatch samples, at every corner"

# stretch rows

[[spec]]
name = "slew_rate"
figure = "slew.slew_vus"
min = 10
unit = "V/us"
stretch = true
about = "the slower of the rising and falling slew rates of the unity-gain follower"

[[spec]]
name = "psrr_plus"
figure = "psrr.psrr_pos_1k_db"
min = 70
unit = "dB"
stretch = true
about = "rejection of a ripple on vdd at 1 kHz"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 70
unit = "dB"
stretch = true
about = "low-frequency common-mode rejection"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 30000
unit = "um2"
stretch = true
about = "layout area of the whole block, bias generator included"
