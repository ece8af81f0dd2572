# model amplifiers of ideal elements under the project's benches
kind = "analog"
kit = "sky130"

[vars]
model = "three_pole"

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
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 125
res = "low"
cap = "low"
params = {cload = 5e-12, vcm = 1.65}

[[cell]]
name = "opamp"
layout = ""
schematic = "tests/cases/benches/$model.spice"

[[cell]]
name = "bias"
layout = ""
schematic = ["tests/cases/benches/bias.spice", "benches/bias.copies.spice"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "gain_db"
figure = "loop.gain_db"
unit = "dB"
stretch = true

[[spec]]
name = "ugf_mhz"
figure = "loop.ugf_mhz"
unit = "MHz"
stretch = true

[[spec]]
name = "pm_deg"
figure = "loop.pm_deg"
unit = "deg"
stretch = true

[[spec]]
name = "crossings"
figure = "loop.crossings"
stretch = true

[[spec]]
name = "gm_db"
figure = "loop.gm_db"
unit = "dB"
stretch = true

[[spec]]
name = "phase_crossings"
figure = "loop.phase_crossings"
stretch = true

[[spec]]
name = "vn_1k_nv"
figure = "noise.vn_1k_nv"
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "vn_10k_nv"
figure = "noise.vn_10k_nv"
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "vn_100k_nv"
figure = "noise.vn_100k_nv"
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "idd_ua"
figure = "supply.idd_ua"
unit = "uA"
stretch = true

[[spec]]
name = "settle_ns"
figure = "settle.settle_ns"
unit = "ns"
stretch = true

[[spec]]
name = "iref_ua"
figure = "bias.iref_ua"
cell = "bias"
unit = "uA"
stretch = true

[[spec]]
name = "leak_ua"
figure = "bias.leak_ua"
cell = "bias"
unit = "uA"
stretch = true
