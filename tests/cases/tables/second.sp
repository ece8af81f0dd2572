second simulation of {kind} at tt, 27 C, at twice the width of the tables, in fingers of their unit
.lib "{models}" tt
.temp 27

* a: small-signal point, l = 1
vga ga 0 dc {vga} ac 0
vda da 0 dc {vda} ac 0
vba ba 0 dc {vba} ac 0
vsa sa 0 dc 0 ac 0
xa da ga sa ba sky130_fd_pr__{kind} w={wide} l=1 nf=4

* b: noise point, l = 2, drain current sensed as a voltage
vgb gb 0 dc {vgb} ac 1
vdb db 0 {vdb}
vsb 0 sb 0
xb db gb sb 0 sky130_fd_pr__{kind} w={wide} l=2 nf=4
hb nb 0 vsb 1

* c: drain junctions of devices held off, at {vdj} V on the drain
vj1 dj1 0 dc {vdj} ac 0
xc1 dj1 0 0 0 sky130_fd_pr__{kind} w={width} l=1 nf=2 ad=20 as=0 pd=40 ps=0
vj2 dj2 0 dc {vdj} ac 0
xc2 dj2 0 0 0 sky130_fd_pr__{kind} w={width} l=1 nf=2 ad=40 as=0 pd=40 ps=0
vj3 dj3 0 dc {vdj} ac 0
xc3 dj3 0 0 0 sky130_fd_pr__{kind} w={width} l=1 nf=2 ad=20 as=0 pd=80 ps=0
vj4 dj4 0 dc {vdj} ac 0
xc4 dj4 0 0 0 sky130_fd_pr__{kind} w={wide} l=1 nf=4 ad=12 as=0 pd=80 ps=0

* d: vsb between two grid values
vgd gd 0 {vgd}
vdd dd 0 {vdd}
vbd bd 0 {vbd}
xd dd gd 0 bd sky130_fd_pr__{kind} w={wide} l=1 nf=4

* e: the start-up device between two grid values of vds
vge ge 0 {vge}
vde de 0 {vde}
xe de ge 0 0 sky130_fd_pr__{kind} w=0.42 l=20 nf=1

.control
op
print i(vda) @m.xa.msky130_fd_pr__{kind}[vth] @m.xa.msky130_fd_pr__{kind}[vdsat] i(vsb) @m.xb.msky130_fd_pr__{kind}[gm]
print i(vdd) @m.xd.msky130_fd_pr__{kind}[gm]
print i(vde)
alter @vga[acmag] = 1
ac lin 1 1e6 1e6
print real(i(vda)) imag(i(vga)) imag(i(vda))
alter @vga[acmag] = 0
alter @vda[acmag] = 1
alter @vj1[acmag] = 1
alter @vj2[acmag] = 1
alter @vj3[acmag] = 1
alter @vj4[acmag] = 1
ac lin 1 1e6 1e6
print real(i(vda)) imag(i(vga)) imag(i(vda)) imag(i(vj1)) imag(i(vj2)) imag(i(vj3)) imag(i(vj4))
alter @vda[acmag] = 0
alter @vsa[acmag] = 1
ac lin 1 1e6 1e6
print imag(i(vsa))
alter @vsa[acmag] = 0
alter @vba[acmag] = 1
ac lin 1 1e6 1e6
print real(i(vda))
noise v(nb) vgb dec 10 10 1e6
setplot previous
print inoise_spectrum[0] inoise_spectrum[20] inoise_spectrum[40]
.endc
.end
