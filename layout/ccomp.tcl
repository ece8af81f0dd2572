source [file join [file dirname [info script]] lib.tcl]
namespace import icepole::*

set p [params ccomp]
set w [dict get $p w]
set l [dict get $p l]

load ccomp -silent
cellname delete ccomp
load ccomp -silent

set gap 3.0

# two equal caps, the second mirrored so that both bottom contacts face outwards
set def [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l m 1]
set bottom [extent $def m3]
set top [extent $def m4]
set capm [extent $def mimcap]
set half_w [expr {[lindex $bottom 2]}]
set left_x [expr {-$half_w - $gap / 2.0}]
set right_x [expr {$half_w + $gap / 2.0}]

place $def cc1 $left_x 0
sideways
place $def cc2 $right_x 0

# tops joined on metal4 above both caps
set top_y1 [lindex $capm 3]
set strap_y0 [expr {[lindex $bottom 3] + 0.6}]
set strap_y1 [expr {$strap_y0 + 1.0}]
set bridge 2.0
rect m4 [expr {$left_x - $bridge}] [expr {$top_y1 - 1.0}] [expr {$left_x + $bridge}] $strap_y1
rect m4 [expr {$right_x - $bridge}] [expr {$top_y1 - 1.0}] [expr {$right_x + $bridge}] $strap_y1
rect m4 [expr {$left_x - $bridge}] $strap_y0 [expr {$right_x + $bridge}] $strap_y1

set mid_y [expr {($strap_y0 + $strap_y1) / 2.0}]
set bot_y [expr {[lindex $bottom 1] + 0.5}]
pin out m4 -0.5 [expr {$mid_y - 0.3}] 0.5 [expr {$mid_y + 0.3}] 1
pin x2 m3 [expr {$left_x - 0.5}] [expr {$bot_y - 0.3}] [expr {$left_x + 0.5}] [expr {$bot_y + 0.3}] 2
pin y2 m3 [expr {$right_x - 0.5}] [expr {$bot_y - 0.3}] [expr {$right_x + 0.5}] [expr {$bot_y + 0.3}] 3

finish ccomp $::env(GDS_OUT)
