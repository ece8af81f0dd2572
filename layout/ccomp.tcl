source [file join [file dirname [info script]] lib.tcl]
namespace import icepole::*

set p [params ccomp]
set w [dict get $p w]
set l [dict get $p l]
set count [dict get $p count]
if {![string is integer -strict $count] || $count < 1} {
    error "ccomp: count must be a whole number of at least 1, got $count"
}

load ccomp -silent
cellname delete ccomp
load ccomp -silent

set space 1.2
set bus 1.0
set bus_gap 0.8
set bridge 2.0

# a column of n units from the kit's generator, which joins their tops and bottoms on metal4
set column_defs [dict create]
proc column {n} {
    global column_defs w l
    if {![dict exists $column_defs $n]} {
        dict set column_defs $n [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny $n m 1]
    }
    return [dict get $column_defs $n]
}

# one unit fixes the pitch of the array
set def [column 1]
set bottom [extent $def m3]
set top [extent $def m4]
set capm [extent $def mimcap]
set contact [extent $def via3]
set pitch_x [expr {[lindex $bottom 2] - [lindex $bottom 0] + $space}]
set pitch_y [expr {[lindex $bottom 3] - [lindex $bottom 1] + $space}]
set cap_x [expr {([lindex $capm 0] + [lindex $capm 2]) / 2.0}]
set via_x [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
set via_half [expr {([lindex $contact 2] - [lindex $contact 0]) / 2.0 + 0.1}]
set flip [expr {min([lindex $bottom 0], [lindex $top 0]) + max([lindex $bottom 2], [lindex $top 2])}]

# rows that give the shortest longer side, then the least area
set rows 0
for {set r 1} {$r <= $count} {incr r} {
    set columns_each [expr {($count + $r - 1) / $r}]
    set size_x [expr {2 * $columns_each * $pitch_x - $space}]
    set size_y [expr {$r * $pitch_y - $space}]
    set longer [expr {max($size_x, $size_y)}]
    if {$rows == 0 || $longer < $best - 1e-6 || ($longer < $best + 1e-6 && $size_x * $size_y < $best_area)} {
        set rows $r
        set best $longer
        set best_area [expr {$size_x * $size_y}]
    }
}
set columns_each [expr {($count + $rows - 1) / $rows}]
set height [expr {$rows * $pitch_y - $space}]
set top_bus [expr {$height + $space / 2.0 + $bus_gap}]
set bottom_bus [expr {-$space / 2.0 - $bus_gap - $bus}]

# Cc1 mirrored to the left of the middle, Cc2 to the right, contacts on the outer side of each column
set tops {}
foreach cap {1 2} side {-1 1} {
    set contacts {}
    for {set i 0} {$i < $columns_each} {incr i} {
        set n [expr {min($rows, $count - $i * $rows)}]
        set def [column $n]
        set y [expr {-[lindex [extent $def m3] 1]}]
        set inner [expr {$space / 2.0 + $i * $pitch_x}]
        if {$side > 0} {
            set x [expr {$inner - [lindex $bottom 0]}]
            place $def cc${cap}_$i $x $y
            set plate [expr {$x + $cap_x}]
            set via [expr {$x + $via_x}]
        } else {
            set x [expr {-$inner - $flip + [lindex $bottom 0]}]
            place $def cc${cap}_$i $x $y
            sideways
            set plate [expr {$x + $flip - $cap_x}]
            set via [expr {$x + $flip - $via_x}]
        }
        if {$i == 0} {
            set first($cap) $plate
        }
        lappend tops $plate
        lappend contacts $via

        # top plate up to the out bus, bottom contact down to its own bus
        set plate_top [expr {($n - 1) * $pitch_y + [lindex $top 3] - [lindex $bottom 1]}]
        rect m4 [expr {$plate - $bridge}] [expr {$plate_top - 1.0}] [expr {$plate + $bridge}] [expr {$top_bus + $bus}]
        rect m4 [expr {$via - $via_half}] $bottom_bus [expr {$via + $via_half}] 1.0
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$contacts] - $via_half}] $bottom_bus \
        [expr {[tcl::mathfunc::max {*}$contacts] + $via_half}] [expr {$bottom_bus + $bus}]
}
rect m4 [expr {[tcl::mathfunc::min {*}$tops] - $bridge}] $top_bus \
    [expr {[tcl::mathfunc::max {*}$tops] + $bridge}] [expr {$top_bus + $bus}]

set mid_y [expr {$top_bus + $bus / 2.0}]
pin out m4 -0.5 [expr {$mid_y - 0.3}] 0.5 [expr {$mid_y + 0.3}] 1
pin x2 m3 [expr {$first(1) - 0.5}] 0.2 [expr {$first(1) + 0.5}] 0.8 2
pin y2 m3 [expr {$first(2) - 0.5}] 0.2 [expr {$first(2) + 0.5}] 0.8 3

finish ccomp $::env(GDS_OUT)
