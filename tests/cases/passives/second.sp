* second simulation of res_xhigh_po and cap_mim_m3_1, driven by a current and at another frequency
.lib "{models}" {section}
.temp {temp}
ia 0 a dc {current}
xa a 0 0 {resistor_a} l={length_a}
ib 0 b dc {current}
xb b 0 0 {resistor_b} l={length_b}
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w={width_c} l={length_c}
.control
op
print v(a) v(b)
ac lin 1 {frequency} {frequency}
print imag(i(vc))
.endc
.end
