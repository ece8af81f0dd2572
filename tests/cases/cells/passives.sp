passives of ccomp and rbias at the typical corner
.lib {models} tt
.include {root}/cells/ccomp.spice
.include {root}/cells/rbias.spice
.option temp=25
vo out 0 dc 0 ac 1
vx x2 0 0
vy y2 0 0
xc out x2 y2 ccomp
va a 0 {volts}
vb b 0 0
xr a b 0 rbias
.control
op
print -i(va)
ac lin 1 1e6 1e6
print mag(i(vx)) mag(i(vy))
.endc
.end
