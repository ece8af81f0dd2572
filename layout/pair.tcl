source [file join [file dirname [info script]] lib.tcl]
namespace import icepole::*

set p [params pair]
set w [dict get $p w]
set l [dict get $p l]
set finger [dict get $p finger]
set rows [dict get $p rows]
set dummy_fingers [dict get $p dummy_fingers]
set dummy_rows [dict get $p dummy_rows]

if {$rows % 2} {
    error "pair: rows must be even for the ABBA over BAAB pattern, got $rows"
}
set units [expr {2 * $rows}]
set per_unit [expr {$w / ($finger * $units)}]
if {$per_unit < 1 || abs($per_unit * $finger * $units - $w) > 1e-6} {
    error "pair: w $w is not a whole number of $finger um fingers in $units units"
}
set per_unit [expr {int(round($per_unit))}]
set nf [expr {4 * $per_unit + 2 * $dummy_fingers}]

load pair -silent
cellname delete pair
load pair -silent

# spacing of the stack, in um from a row's diffusion
set gate_low 0.205
set gate_high 1.405
set bar_offset 2.055
set row_pitch [expr {$finger + 2.705}]
set channel 2.8
set ring 0.5
set ring_gap 1.2

# rows from the bottom: dummy rows, pattern rows, dummy rows
set kinds {}
for {set i 0} {$i < $dummy_rows} {incr i} { lappend kinds dummy }
for {set i 0} {$i < $rows} {incr i} { lappend kinds [expr {$i % 2 ? "BAAB" : "ABBA"}] }
for {set i 0} {$i < $dummy_rows} {incr i} { lappend kinds dummy }
set count [llength $kinds]

# first device fixes the geometry of every row
set def [generate sky130_fd_pr__pfet_g5v0d10v5 \
    w $finger l $l nf $nf guard 0 topc 1 botc 0 m 1]
set diff [extent $def mvpdiff,mvpdc,mvpfet]
set dx0 [lindex $diff 0]
set dy0 [lindex $diff 1]
set dx1 [lindex $diff 2]
set dy1 [lindex $diff 3]
set width [expr {$dx1 - $dx0}]
set pitch [expr {($width - 0.29) / $nf}]
set pad_half [expr {($l - 0.04) / 2.0}]

# array origin: left diffusion edge of the bottom row at (0, 0)
for {set r 0} {$r < $count} {incr r} {
    place $def row$r [expr {-$dx0}] [expr {$r * $row_pitch - $dy0}]
}

proc stripe {k} {
    global pitch
    return [expr {0.145 + $k * $pitch}]
}
proc pad_center {k} {
    global pitch
    return [expr {0.145 + ($k + 0.5) * $pitch}]
}

# nets of the stripes and fingers of one row
proc drain_net {kind unit} {
    return [expr {[string index $kind $unit] eq "A" ? "x1" : "x2"}]
}

# with an odd number of fingers a unit the stripe between A and B must still be a source, so
# the pattern ends on drains, and the dummy fingers beyond them are shorted to those drains.
proc stripe_net {kind k} {
    global nf dummy_fingers per_unit
    if {$kind eq "dummy"} {
        return s
    }
    set j [expr {$k - $dummy_fingers}]
    set odd [expr {$per_unit % 2}]
    if {$j <= 0 || $j >= 4 * $per_unit} {
        if {!$odd} {
            return s
        }
        return [drain_net $kind [expr {$j <= 0 ? 0 : 3}]]
    }
    if {($j + $per_unit) % 2 == 0} {
        return s
    }
    return [drain_net $kind [expr {$j / $per_unit}]]
}
proc finger_net {kind k} {
    global nf dummy_fingers per_unit
    if {$kind eq "dummy"} {
        return s
    }
    if {$k < $dummy_fingers || $k >= $nf - $dummy_fingers} {
        return [stripe_net $kind [expr {$k < $dummy_fingers ? 0 : $nf}]]
    }
    set unit [expr {($k - $dummy_fingers) / $per_unit}]
    return [expr {[string index $kind $unit] eq "A" ? "inn" : "inp"}]
}

set left_inner [expr {-0.9}]
set left_outer [expr {-1.9}]
set right_inner [expr {$width + 0.9}]
set right_outer [expr {$width + 1.9}]
set ring_x0 [expr {-$channel - $ring}]
set ring_x1 [expr {$width + $channel + $ring}]
set ring_y0 [expr {-0.4 - $ring}]
set ring_y1 [expr {($count - 1) * $row_pitch + $finger + $bar_offset + $ring / 2.0}]

# a bus on metal2 from the left strap across the row, and one from the row to the right strap
proc strapped {left_y left_x right_y right_x} {
    global width
    bus [expr {$left_x - 0.3}] $width $left_y
    bus 0 [expr {$right_x + 0.3}] $right_y
    via2 $left_x $left_y
    via2 $right_x $right_y
}

# drain, source and gate buses of each row
for {set r 0} {$r < $count} {incr r} {
    set kind [lindex $kinds $r]
    set y0 [expr {$r * $row_pitch}]
    set y1 [expr {$y0 + $finger}]
    set bus_y [dict create s [expr {$y0 + 0.25 * $finger}] x1 [expr {$y0 + 0.5 * $finger}] \
        x2 [expr {$y0 + 0.75 * $finger}]]

    bus [expr {$ring_x0 + 0.1}] [expr {$ring_x1 - 0.1}] [dict get $bus_y s]
    via1 [expr {$ring_x0 + $ring / 2.0}] [dict get $bus_y s]
    via1 [expr {$ring_x1 - $ring / 2.0}] [dict get $bus_y s]
    if {$kind ne "dummy"} {
        strapped [dict get $bus_y x1] $left_inner [dict get $bus_y x2] $right_inner
    }
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [stripe $k] [dict get $bus_y [stripe_net $kind $k]]
    }

    # gate strips join the top contacts of each unit
    set gate_y0 [expr {$y1 + $gate_low}]
    set gate_y1 [expr {$y1 + $gate_high}]
    set gate_bus [dict create inn [expr {$gate_y0 + 0.3}] inp [expr {$gate_y0 + 0.9}]]
    if {$kind ne "dummy"} {
        strapped [dict get $gate_bus inn] $left_outer [dict get $gate_bus inp] $right_outer
    }
    set k 0
    while {$k < $nf} {
        set net [finger_net $kind $k]
        set last $k
        while {$last + 1 < $nf && [finger_net $kind [expr {$last + 1}]] eq $net} {
            incr last
        }
        set x0 [expr {[pad_center $k] - $pad_half}]
        set x1 [expr {[pad_center $last] + $pad_half}]
        if {$net eq "s"} {
            if {$k == 0} { set x0 [expr {$ring_x0 + 0.1}] }
            if {$last == $nf - 1} { set x1 [expr {$ring_x1 - 0.1}] }
            rect m1 $x0 $gate_y0 $x1 [expr {$gate_y0 + 0.6}]
        } elseif {$net in {x1 x2}} {
            set end [expr {$k == 0 ? 0 : $nf}]
            if {$k == 0} { set x0 [expr {[stripe 0] - 0.16}] }
            if {$last == $nf - 1} { set x1 [expr {[stripe $nf] + 0.16}] }
            rect m1 $x0 $gate_y0 $x1 [expr {$gate_y0 + 0.6}]
            rect m1 [expr {[stripe $end] - 0.16}] [expr {$y1 - 0.1}] \
                [expr {[stripe $end] + 0.16}] [expr {$gate_y0 + 0.6}]
        } else {
            rect m1 $x0 $gate_y0 $x1 $gate_y1
            via1 [expr {([pad_center $k] + [pad_center $last]) / 2.0}] [dict get $gate_bus $net]
        }
        set k [expr {$last + 1}]
    }

    # tap bar above every row but the top one, which the ring closes
    if {$r < $count - 1} {
        tap_bar n [expr {$ring_x0 + 0.1}] [expr {$ring_x1 - 0.1}] [expr {$y1 + $bar_offset}] $ring
    }
}

# vertical straps on metal3 between the array and the ring
set strap_y0 [expr {$dummy_rows * $row_pitch}]
set strap_y1 [expr {($dummy_rows + $rows - 1) * $row_pitch + $finger + $gate_high}]
rect m3 [expr {$left_inner - 0.3}] $strap_y0 [expr {$left_inner + 0.3}] $strap_y1
rect m3 [expr {$left_outer - 0.3}] $strap_y0 [expr {$left_outer + 0.3}] $strap_y1
rect m3 [expr {$right_inner - 0.3}] $strap_y0 [expr {$right_inner + 0.3}] $strap_y1
rect m3 [expr {$right_outer - 0.3}] $strap_y0 [expr {$right_outer + 0.3}] $strap_y1

# n+ ring in the pair's own well, then the p+ ring in the substrate
tap_ring n $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring
rect nwell [expr {$ring_x0 - 0.33}] [expr {$ring_y0 - 0.33}] [expr {$ring_x1 + 0.33}] [expr {$ring_y1 + 0.33}]
set sub_x0 [expr {$ring_x0 - $ring_gap - $ring}]
set sub_y0 [expr {$ring_y0 - $ring_gap - $ring}]
set sub_x1 [expr {$ring_x1 + $ring_gap + $ring}]
set sub_y1 [expr {$ring_y1 + $ring_gap + $ring}]
tap_ring p $sub_x0 $sub_y0 $sub_x1 $sub_y1 $ring

# ports in the order of the schematic
set mid [expr {($strap_y0 + $strap_y1) / 2.0}]
pin inp m3 [expr {$right_outer - 0.3}] $mid [expr {$right_outer + 0.3}] [expr {$mid + 0.6}] 1
pin inn m3 [expr {$left_outer - 0.3}] $mid [expr {$left_outer + 0.3}] [expr {$mid + 0.6}] 2
pin x1 m3 [expr {$left_inner - 0.3}] $mid [expr {$left_inner + 0.3}] [expr {$mid + 0.6}] 3
pin x2 m3 [expr {$right_inner - 0.3}] $mid [expr {$right_inner + 0.3}] [expr {$mid + 0.6}] 4
set top_s [expr {$ring_y1 - $ring / 2.0}]
pin s m1 [expr {$width / 2.0 - 0.3}] [expr {$top_s - 0.15}] [expr {$width / 2.0 + 0.3}] [expr {$top_s + 0.15}] 5
set top_vss [expr {$sub_y1 - $ring / 2.0}]
pin vss m1 [expr {$width / 2.0 - 0.3}] [expr {$top_vss - 0.15}] [expr {$width / 2.0 + 0.3}] [expr {$top_vss + 0.15}] 6

finish pair $::env(GDS_OUT)
