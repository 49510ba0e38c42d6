# MDAC core layout

namespace eval mdac {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file normalize [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]]
}

# Drawing helpers, in microns
proc mdac::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a port on metal, with the schematic's name, and record it for the level above
proc mdac::pin {name layer x0 y0 x1 y1} {
    variable cur
    variable pins
    lappend pins($cur) [list $name $layer $x0 $y0 $x1 $y1]
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a cell with its origin at (x, y)
proc mdac::place {cell inst x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}

# Make one device cell from the kit's generator, once per parameter set
proc mdac::device {gen args} {
    variable made
    set key [list $gen {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$gen {*}$args]
    }
    return $made($key)
}

# Start a new top cell, empty
proc mdac::start {cell} {
    variable cur
    variable pins
    set cur $cell
    set pins($cell) {}
    load $cell -silent
    select top cell
    erase *
    foreach inst [instance list children $cell] { select cell $inst; delete }
    select clear
    tech unlock *
}

# Leaves
source [file join $mdac::root layout cap_array.tcl]
source [file join $mdac::root layout mdac_switches.tcl]
source [file join $mdac::root layout rows.tcl]
source [file join $mdac::root layout ota.tcl]
source [file join $mdac::root layout cmfb.tcl]

# Core: the leaves placed and joined, with room for the OTA and CMFB
proc mdac::mdac_core {} {
    variable pins
    # Draw the leaves first, so that their ports are known
    foreach leaf {cap_array mdac_switches} {
        if {![info exists pins($leaf)]} {mdac::$leaf}
    }
    mdac::start mdac_core

    # Room for the OTA and the CMFB left of the switches, centred on the axis (y = 35.25):
    # the summing nodes leave the switches there, and outp and outn enter at its corners.
    set xsw 100.0
    set xcap [expr {$xsw + $::mdac::sw::xr - (-$::mdac::cap::hp - $::mdac::cap::tab)}]
    mdac::place mdac_switches xsw $xsw 0
    mdac::place cap_array xcap $xcap 0

    # Join the grounds: the switches' shield stack to the array's Metal4 ring
    mdac::rect m4 [expr {$xsw + 76.85}] 4.25 [expr {$xcap - $::mdac::cap::hp - $::mdac::cap::tab + 1.0}] 4.75

    # Label the core's ports over the switches' pins; the top plates and buses are inner nets
    set inner {tap tan tbp tbn b1ap b1an b2ap b2an b1bp b1bn b2bp b2bn}
    foreach p $pins(mdac_switches) {
        lassign $p name layer x0 y0 x1 y1
        if {$name in $inner} continue
        mdac::pin $name $layer [expr {$x0 + $xsw}] $y0 [expr {$x1 + $xsw}] $y1
    }
}

# List a cell and every cell under it
proc mdac::tree {cell} {
    set all [list $cell]
    foreach child [cellname list children $cell] {
        foreach c [mdac::tree $child] {
            if {$c ni $all} {lappend all $c}
        }
    }
    return $all
}

# Write the cell and its children as .mag, and the cell as GDS
proc mdac::finish {cell} {
    variable out
    load $cell
    select top cell
    set bb [box values]
    puts "LAYOUT $cell bbox [join $bb { }] um"
    drc catchup
    set why [drc listall why]
    puts "LAYOUT $cell Magic DRC: [expr {[llength $why] / 2}] rule(s) broken"
    foreach {rule boxes} $why { puts "  $rule: [llength $boxes] at [lrange $boxes 0 1]" }
    writeall force {*}[mdac::tree $cell]
    gds write $cell.gds
}

proc mdac::main {} {
    variable out
    file mkdir $out
    cd $out
    random seed 1
    set cells [expr {[info exists ::env(LAYOUT_CELLS)] ? $::env(LAYOUT_CELLS) : "cap_array mdac_switches mdac_core"}]
    foreach cell $cells {
        mdac::$cell
        mdac::finish $cell
    }
}

if {[catch {mdac::main} err]} {
    puts stderr "layout failed: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
