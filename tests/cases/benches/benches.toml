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

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "slew"
deck = "benches/slew.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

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

[[spec]]
name = "vos_mv"
figure = "offset.vos_mv"
unit = "mV"
stretch = true

[[spec]]
name = "slew_rise_vus"
figure = "slew.slew_rise_vus"
unit = "V/us"
stretch = true

[[spec]]
name = "slew_fall_vus"
figure = "slew.slew_fall_vus"
unit = "V/us"
stretch = true

[[spec]]
name = "slew_vus"
figure = "slew.slew_vus"
unit = "V/us"
stretch = true

[[spec]]
name = "psrr_pos_1k_db"
figure = "psrr.psrr_pos_1k_db"
unit = "dB"
stretch = true

[[spec]]
name = "psrr_neg_1k_db"
figure = "psrr.psrr_neg_1k_db"
unit = "dB"
stretch = true

[[spec]]
name = "cmrr_db"
figure = "cmrr.cmrr_db"
unit = "dB"
stretch = true

[[spec]]
name = "start_us"
figure = "startup.start_us"
unit = "us"
stretch = true

[[spec]]
name = "iref_ratio"
figure = "startup.iref_ratio"
stretch = true
