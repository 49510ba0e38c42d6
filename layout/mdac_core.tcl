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
source [file join $mdac::root layout point_load.tcl]

# Core: the OTA left of the switches, the array right of them, the CMFB upside down
# below the OTA, and a bus between the OTA and the CMFB that joins the blocks
namespace eval mdac::core {
    # OTA origin, and the gap of vertical lines between the OTA and the switches
    variable xo 68.0
    variable yo 0.0
    variable gpitch 0.9
    # Bus: Metal4 tracks below the OTA, signal and supply pitch
    variable bpitch 0.8
    variable spitch 1.6
    # TopMetal1 tracks above the switches for their top-edge pins
    variable tpitch 3.4
}

# Pin of a placed leaf: its rectangle in the core (orient 0 or v about the origin)
proc mdac::core::pin {cell name x y {orient 0}} {
    foreach p $::mdac::pins($cell) {
        lassign $p n layer x0 y0 x1 y1
        if {$n ne $name} continue
        if {$orient eq "v"} {
            return [list $layer [expr {$x + $x0}] [expr {$y - $y1}] [expr {$x + $x1}] [expr {$y - $y0}]]
        }
        return [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    error "no pin $name in $cell"
}

# Via stack between two metals (m1 .. m5) at (x, y), with pads on the metals between
proc mdac::core::stack {from to x y} {
    set vias {via1 via2 via3 via4}
    for {set k $from} {$k < $to} {incr k} {
        mdac::rect [lindex $vias [expr {$k - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$k > $from} {
            mdac::rect m$k [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        }
    }
}

proc mdac::mdac_core {} {
    variable pins
    namespace upvar ::mdac::core xo xo yo yo gpitch gpitch bpitch bpitch spitch spitch tpitch tpitch
    # Draw the leaves first, so that their ports are known
    foreach leaf {cap_array mdac_switches ota cmfb point_load} {
        if {![info exists pins($leaf)]} {mdac::$leaf}
    }
    load ota
    select top cell
    set otabb [box values]
    mdac::start mdac_core

    # OTA, and the gap lines right of it
    mdac::place ota xota $xo $yo
    set xg0 [expr {$xo + [lindex $otabb 2] + 1.2}]
    # Each summing node between quiet reference lines, each output between grounded lines
    set gnets {sumn vcm sump refn outp g1 outn g2 ph1 ph1b}
    set k 0
    foreach n $gnets {
        set gx($n) [expr {$xg0 + $k * $gpitch}]
        incr k
    }
    set xsw [expr {$xg0 + [llength $gnets] * $gpitch + 1.0}]
    set xcap [expr {$xsw + $::mdac::sw::xr - (-$::mdac::cap::hp - $::mdac::cap::tab)}]
    mdac::place mdac_switches xsw $xsw 0
    mdac::place cap_array xcap $xcap 0

    # Join the grounds: the switches' shield stack to the array's Metal4 ring
    mdac::rect m4 [expr {$xsw + 76.85}] 4.25 [expr {$xcap - $::mdac::cap::hp - $::mdac::cap::tab + 1.0}] 4.75

    # Bus tracks, from the top down: signals, then the supplies. Grounded tracks (shields,
    # on the vss net) lie on both sides of each summing node. The OTA's outputs have tracks
    # of their own beside the core's outputs, with pins of their own: the level above joins
    # each pair, and a bench can open the loop between them.
    set bnets {shield sumn shield sump shield outp ota_outp shield outn ota_outn shield ctrl vcmref vcm refn ph1 ph1b pd}
    set y [expr {$yo - 1.0}]
    set shields {}
    foreach n $bnets {
        if {$n eq "shield"} {lappend shields $y} else {set ty($n) $y}
        set y [expr {$y - $bpitch}]
    }
    set y [expr {$y - 0.4}]
    foreach n {vss vdd} {
        set ty($n) $y
        set y [expr {$y - $spitch}]
    }
    set ybus [expr {$y + $spitch / 2.0 - 1.0}]

    # CMFB upside down below the bus, centred under the OTA
    set yc [expr {$ybus - 0.6}]
    mdac::place cmfb xcmfb $xo $yc v

    # Point-cycle load below the bus, under the switches, its pins at its top edge
    set xl [expr {$xsw + 6.0}]
    set yl [expr {$ybus - 3.0 - $::mdac::load::ytop}]
    mdac::place point_load xload $xl $yl

    # Vertical Metal5 lines into the bus: {net x from_y}
    set drops {}
    # Point-cycle load ports; load_b is a port of the core
    foreach n {outp outn vcm ph1 ph1b vdd vss} {
        lassign [mdac::core::pin point_load $n $xl $yl] l x0 y0 x1 y1
        lappend drops [list $n [expr {($x0 + $x1) / 2.0}] $y1 [expr {$n in {vdd vss} ? 1.0 : 0.4}]]
    }
    # OTA ports (inp and inn are the summing nodes), at its bottom edge
    foreach {p n} {inp sumn inn sump outp ota_outp outn ota_outn ctrl ctrl vcmref vcmref ph1 ph1 ph1b ph1b pd pd} {
        lassign [mdac::core::pin ota $p $xo $yo] l x0 y0 x1 y1
        lappend drops [list $n [expr {($x0 + $x1) / 2.0}] $y0 0.4]
    }
    # OTA supplies: its left trunks
    lassign [mdac::core::pin ota vdd $xo $yo] l x0 y0 x1 y1
    lappend drops [list vdd [expr {($x0 + $x1) / 2.0}] [expr {$yo - 0.05}] 2.0]
    lassign [mdac::core::pin ota vss $xo $yo] l x0 y0 x1 y1
    lappend drops [list vss [expr {($x0 + $x1) / 2.0}] [expr {$yo - 0.05}] 2.0]
    # CMFB ports, now at its top edge, and its left supply trunks
    foreach {p n} {outp outp outn outn ctrl ctrl vcmref vcmref vocm vcm vlo refn ph1 ph1 ph1b ph1b pd pd} {
        lassign [mdac::core::pin cmfb $p $xo $yc v] l x0 y0 x1 y1
        lappend drops [list $n [expr {($x0 + $x1) / 2.0}] $y1 0.4]
    }
    foreach n {vdd vss} {
        lassign [mdac::core::pin cmfb $n $xo $yc v] l x0 y0 x1 y1
        lappend drops [list $n [expr {($x0 + $x1) / 2.0}] [expr {$yc + 0.05}] 2.0]
    }
    # Gap lines, from the switches down
    foreach n $gnets {
        if {[string match g? $n]} {
            lappend drops [list vss $gx($n) 79.0 0.4]
        } else {
            lappend drops [list $n $gx($n) gap 0.4]
        }
    }

    # Switch pins to the gap lines: summing nodes on Metal3, outputs on Metal4
    set gtop [dict create]
    foreach n {sump sumn} {
        lassign [mdac::core::pin mdac_switches $n $xsw 0] l x0 y0 x1 y1
        set yy [expr {($y0 + $y1) / 2.0}]
        mdac::rect m3 [expr {$gx($n) - 0.2}] $y0 $x1 $y1
        mdac::core::stack 3 5 $gx($n) $yy
        dict set gtop $n [expr {$yy + 0.3}]
    }
    foreach n {outp outn} {
        lassign [mdac::core::pin mdac_switches $n $xsw 0] l x0 y0 x1 y1
        set yy [expr {($y0 + $y1) / 2.0}]
        mdac::rect via4 [expr {$xsw + 0.15}] [expr {$yy - 0.1}] [expr {$xsw + 0.35}] [expr {$yy + 0.1}]
        mdac::rect m4 [expr {$gx($n) - 0.2}] [expr {$yy - 0.15}] [expr {$xsw + 0.45}] [expr {$yy + 0.15}]
        mdac::rect via4 [expr {$gx($n) - 0.1}] [expr {$yy - 0.1}] [expr {$gx($n) + 0.1}] [expr {$yy + 0.1}]
        dict set gtop $n [expr {$yy + 0.3}]
    }
    # Top-edge pins: Metal4 up, TopMetal1 tracks over to the gap
    set i 0
    foreach n {vcm refn ph1 ph1b} {
        lassign [mdac::core::pin mdac_switches $n $xsw 0] l x0 y0 x1 y1
        set xp [expr {($x0 + $x1) / 2.0}]
        set yt [expr {$y1 + 3.0 + $i * $tpitch}]
        mdac::rect m4 $x0 $y0 $x1 [expr {$yt + 0.3}]
        mdac::rect via4 [expr {$xp - 0.1}] [expr {$yt - 0.1}] [expr {$xp + 0.1}] [expr {$yt + 0.1}]
        foreach x [list $xp $gx($n)] {
            mdac::rect m5 [expr {$x - 0.35}] [expr {$yt - 0.35}] [expr {$x + 0.35}] [expr {$yt + 0.35}]
            mdac::rect via5 [expr {$x - 0.31}] [expr {$yt - 0.31}] [expr {$x + 0.31}] [expr {$yt + 0.31}]
        }
        mdac::rect m6 [expr {$gx($n) - 0.82}] [expr {$yt - 0.82}] [expr {$xp + 0.82}] [expr {$yt + 0.82}]
        dict set gtop $n [expr {$yt + 0.5}]
        incr i
    }

    # Draw the drops and the bus tracks
    set ext [dict create]
    foreach d $drops {
        lassign $d n x yf w
        if {$yf eq "gap"} {set yf [dict get $gtop $n]}
        set t $ty($n)
        set hw [expr {$w / 2.0}]
        set tw [expr {$n in {vdd vss} ? 0.5 : 0.15}]
        mdac::rect m5 [expr {$x - $hw}] [expr {min($yf, $t - $tw)}] [expr {$x + $hw}] [expr {max($yf, $t + $tw)}]
        set vw [expr {$n in {vdd vss} ? min(0.7, $hw - 0.1) : 0.1}]
        set vh [expr {$n in {vdd vss} ? 0.4 : 0.1}]
        mdac::rect via4 [expr {$x - $vw}] [expr {$t - $vh}] [expr {$x + $vw}] [expr {$t + $vh}]
        # The ground drops also tie every shield that they cross
        if {$n eq "vss"} {
            foreach sy $shields {
                if {$sy < $yf} {
                    mdac::rect via4 [expr {$x - $vw}] [expr {$sy - 0.1}] [expr {$x + $vw}] [expr {$sy + 0.1}]
                }
            }
        }
        if {[dict exists $ext $n]} {
            lassign [dict get $ext $n] a b
            dict set ext $n [list [expr {min($a, $x - $hw)}] [expr {max($b, $x + $hw)}]]
        } else {
            dict set ext $n [list [expr {$x - $hw}] [expr {$x + $hw}]]
        }
    }
    set xa 1e9
    set xb -1e9
    dict for {n ab} $ext {
        lassign $ab a b
        set tw [expr {$n in {vdd vss} ? 0.5 : 0.15}]
        mdac::rect m4 $a [expr {$ty($n) - $tw}] $b [expr {$ty($n) + $tw}]
        set xa [expr {min($xa, $a)}]
        set xb [expr {max($xb, $b)}]
    }
    foreach sy $shields {
        mdac::rect m4 $xa [expr {$sy - 0.15}] $xb [expr {$sy + 0.15}]
    }
    # Each OTA output's track runs from its drop beside the core output's track to the
    # gap, as far as the joined pair would reach; its pin is at the gap end, next to the
    # core output's line
    foreach {n o} {ota_outp outp ota_outn outn} {
        lassign [dict get $ext $o] a b
        lassign [dict get $ext $n] c d
        set a [expr {min($a, $c)}]
        set b [expr {max($b, $d)}]
        mdac::rect m4 $a [expr {$ty($n) - 0.15}] $b [expr {$ty($n) + 0.15}]
        mdac::pin $n m4 [expr {$b - 0.6}] [expr {$ty($n) - 0.15}] $b [expr {$ty($n) + 0.15}]
    }

    # Supplies of the OTA's right side to the switches' rails: vss on Metal4, vdd on TopMetal1
    set xv [expr {$xo + [lindex [dict get $::mdac::trunks(ota) vss] 1]}]
    set xd [expr {$xo + [lindex [dict get $::mdac::trunks(ota) vdd] 1]}]
    mdac::rect via4 [expr {$xv - 0.7}] 4.35 [expr {$xv + 0.7}] 4.65
    mdac::rect m4 [expr {$xv - 0.9}] 4.25 [expr {$xsw + 0.45}] 4.75
    mdac::core::stack 1 4 [expr {$xsw + 0.25}] 4.5
    set yv 77.55
    mdac::rect via5 [expr {$xd - 0.31}] [expr {$yv - 0.31}] [expr {$xd + 0.31}] [expr {$yv + 0.31}]
    mdac::rect m6 [expr {$xd - 0.9}] [expr {$yv - 0.82}] [expr {$xsw + 10.1}] [expr {$yv + 0.82}]
    set xr [expr {$xsw + 9.3}]
    mdac::rect m5 [expr {$xr - 0.35}] [expr {$yv - 0.35}] [expr {$xr + 0.35}] [expr {$yv + 0.35}]
    mdac::rect via5 [expr {$xr - 0.31}] [expr {$yv - 0.31}] [expr {$xr + 0.31}] [expr {$yv + 0.31}]
    mdac::core::stack 1 5 $xr $yv

    # The core's ports: the switches' pins but the inner nets, and the OTA's and CMFB's own
    set inner {tap tan tbp tbn b1ap b1an b2ap b2an b1bp b1bn b2bp b2bn sump sumn}
    foreach p $pins(mdac_switches) {
        lassign $p name layer x0 y0 x1 y1
        if {$name in $inner} continue
        mdac::pin $name $layer [expr {$x0 + $xsw}] $y0 [expr {$x1 + $xsw}] $y1
    }
    lassign [mdac::core::pin point_load load_b $xl $yl] l x0 y0 x1 y1
    mdac::pin load_b $l $x0 $y0 $x1 $y1
    foreach {cell p} {ota ibias ota pd cmfb ph2 cmfb ph2b} {
        set o [expr {$cell eq "cmfb" ? "v" : "0"}]
        set y [expr {$cell eq "cmfb" ? $yc : $yo}]
        lassign [mdac::core::pin $cell $p $xo $y $o] l x0 y0 x1 y1
        mdac::pin $p $l $x0 $y0 $x1 $y1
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
    variable pins
    if {[info exists ::env(LAYOUT_PINS)] && [info exists pins($cell)]} {
        foreach p $pins($cell) {puts "PIN $cell $p"}
    }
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
