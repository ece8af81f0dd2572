kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {cload = 5e-12, vcm = 1.65}

[[spec]]
name = "slew_rate"
figure = "slew.slew_vus"
min = 10
unit = "V/us"
strech = true
