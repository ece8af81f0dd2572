source [file join [file dirname [info script]] lib.tcl]
namespace import icepole::*

set p [params rbias]
set w [dict get $p w]
set l [dict get $p l]
set dummies [dict get $p dummies]

set generators {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
if {![dict exists $generators $w]} {
    error "rbias: res_xhigh_po comes in widths [dict keys $generators] um, got $w"
}
set generator sky130_fd_pr__res_xhigh_po_[dict get $generators $w]

load rbias -silent
cellname delete rbias
load rbias -silent

set ring 0.5
set ring_gap 1.0
set space 0.48

# one strip fixes the pitch; the resistor sits between its dummies
set def [generate $generator w $w l $l guard 0 m 1]
set body [extent $def xpres,xpc]
set pads [extent $def m1]
set strip_w [expr {[lindex $body 2] - [lindex $body 0]}]
set strip_pitch [expr {$strip_w + $space}]
set half_h [expr {[lindex $pads 3]}]
set pad_half [expr {([lindex $pads 2] - [lindex $pads 0]) / 2.0}]

set count [expr {2 * $dummies + 1}]
for {set i 0} {$i < $count} {incr i} {
    place $def strip$i [expr {$i * $strip_pitch}] 0
}

set x0 [expr {-$strip_w / 2.0 - $ring_gap - $ring}]
set x1 [expr {($count - 1) * $strip_pitch + $strip_w / 2.0 + $ring_gap + $ring}]
set y0 [expr {[lindex $body 1] - $ring_gap - $ring}]
set y1 [expr {[lindex $body 3] + $ring_gap + $ring}]
tap_ring p $x0 $y0 $x1 $y1 $ring

# dummy ends go to the ring
set pad_y [expr {$half_h - 0.5}]
for {set i 0} {$i < $count} {incr i} {
    if {$i == $dummies} { continue }
    set xc [expr {$i * $strip_pitch}]
    set edge [expr {$i < $dummies ? $x0 + 0.1 : $x1 - 0.1}]
    foreach y [list $pad_y [expr {-$pad_y}]] {
        if {$i < $dummies} {
            rect m1 $edge [expr {$y - 0.2}] $xc [expr {$y + 0.2}]
        } else {
            rect m1 $xc [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
        }
    }
}

set xc [expr {$dummies * $strip_pitch}]
pin a m1 [expr {$xc - 0.3}] [expr {$pad_y - 0.3}] [expr {$xc + 0.3}] [expr {$pad_y + 0.3}] 1
pin b m1 [expr {$xc - 0.3}] [expr {-$pad_y - 0.3}] [expr {$xc + 0.3}] [expr {-$pad_y + 0.3}] 2
set ym [expr {$y1 - $ring / 2.0}]
pin vss m1 [expr {$xc - 0.3}] [expr {$ym - 0.15}] [expr {$xc + 0.3}] [expr {$ym + 0.15}] 3

finish rbias $::env(GDS_OUT)
