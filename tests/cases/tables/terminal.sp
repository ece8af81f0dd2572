terminal conductance of {kind} at {corner}, {temp} C, from its drain current 1 mV either side of the bias
.lib "{models}" {corner}
.temp {temp}
vg g 0 {vg}
vd d 0 {vd}
xa d g 0 0 sky130_fd_pr__{kind} w={wide} l={length} nf=4

.control
save i(vd) @m.xa.msky130_fd_pr__{kind}[id] @m.xa.msky130_fd_pr__{kind}[isub] @m.xa.msky130_fd_pr__{kind}[gds]
dc vd {low} {high} {step}
let points = length(i(vd))
let slope = abs(i(vd)[2] - i(vd)[0]) / {span}
let current = abs(i(vd)[1])
let channel = @m.xa.msky130_fd_pr__{kind}[id][1]
let isub = @m.xa.msky130_fd_pr__{kind}[isub][1]
let gds = @m.xa.msky130_fd_pr__{kind}[gds][1]
print points slope current channel isub gds
.endc
.end
