kind = "analog"
kit = "sky130"

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 75
unit = "dB"

