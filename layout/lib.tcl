namespace eval icepole {
    namespace export *
    variable root [file dirname [file normalize [info script]]]
}

# sizes come from layout/params, or from the folder the sizer names
proc icepole::params {cell} {
    set folder [file join $icepole::root params]
    if {[info exists ::env(ICEPOLE_LAYOUT_PARAMS)]} {
        set folder $::env(ICEPOLE_LAYOUT_PARAMS)
    }
    set handle [open [file join $folder $cell.tcl]]
    set text [read $handle]
    close $handle
    return [dict create {*}[regsub -all -line {#.*$} $text {}]]
}

proc icepole::ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc icepole::rect {type x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $type
}

proc icepole::frame {type x0 y0 x1 y1 width} {
    rect $type $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $type $x0 [expr {$y1 - $width}] $x1 $y1
    rect $type $x0 $y0 [expr {$x0 + $width}] $y1
    rect $type [expr {$x1 - $width}] $y0 $x1 $y1
}

# via stacks centred on a point, metal pads on each side
proc icepole::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc icepole::via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc icepole::bus {x0 x1 y} {
    rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# thick-oxide tap diffusion and its contact
proc icepole::tap_types {kind} {
    return [dict get {n {mvnsd mvnsc} p {mvpsd mvpsc}} $kind]
}

# tap ring with its contact, li and metal1 centred on the diffusion
proc icepole::tap_ring {kind x0 y0 x1 y1 {width 0.5}} {
    lassign [tap_types $kind] diff cont
    frame $diff $x0 $y0 $x1 $y1 $width
    set inset [expr {($width - 0.17) / 2.0}]
    frame $cont [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] 0.17
    set inset [expr {($width - 0.33) / 2.0}]
    frame li [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] 0.33
    frame m1 [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] 0.33
    set inset [expr {($width - 0.17) / 2.0}]
    frame mcon [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] 0.17
}

# horizontal tap bar, same cross-section as a ring side
proc icepole::tap_bar {kind x0 x1 yc {width 0.5}} {
    lassign [tap_types $kind] diff cont
    rect $diff $x0 [expr {$yc - $width / 2.0}] $x1 [expr {$yc + $width / 2.0}]
    rect $cont [expr {$x0 + 0.165}] [expr {$yc - 0.085}] [expr {$x1 - 0.165}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.085}] [expr {$yc - 0.165}] [expr {$x1 - 0.085}] [expr {$yc + 0.165}]
    rect m1 [expr {$x0 + 0.085}] [expr {$yc - 0.165}] [expr {$x1 - 0.085}] [expr {$yc + 0.165}]
    rect mcon [expr {$x0 + 0.165}] [expr {$yc - 0.085}] [expr {$x1 - 0.165}] [expr {$yc + 0.085}]
}

proc icepole::pin {name layer x0 y0 x1 y1 index} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    label $name c $layer
    port make $index
}

# the full drc style loads a cif style of its own that breaks the urpm output, so the gds goes first
proc icepole::finish {cell out} {
    select top cell
    gds write $out
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "drc $cell: $errors"
    quit -noprompt
}

# generated device cell, placed later by its own origin
proc icepole::generate {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator probe {*}$args
    select cell probe
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $def
}

proc icepole::place {def name x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $def child 0 0
    identify $name
}

# bounding box in um of some types painted in a generated cell
proc icepole::extent {def types} {
    set top [cellname list self]
    load $def -silent
    select top cell
    select area $types
    set bbox [select bbox]
    select clear
    load $top -silent
    set result {}
    foreach value $bbox {
        lappend result [expr {round($value * [cif scale out] * 1000.0) / 1000.0}]
    }
    return $result
}
