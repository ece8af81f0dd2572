kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {cload = 5e-12, vcm = 1.65}

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 75
unit = "dB"

[[spec]]
name = "input_noise"
max = 25
unit = "nV/rtHz"
