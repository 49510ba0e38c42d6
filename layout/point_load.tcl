# Point-cycle load leaf

namespace eval mdac::load {
    # Gate rows: the p half above the axis, the n half mirrored below it
    variable yrow 4.5
    # Column pairs: the load gates and the phase-1 resets, drawn as in the switch matrix
    variable cload 0.0
    variable creset 13.0
    # Drive inverter of the load gates, above the p row
    variable yinv 10.5
    # Capacitor centre x, and its centre's distance from the axis
    variable xcap 37.2
    variable ycap 11.0
    # MIM 18.2 um square; Metal5 plate 0.6 um wider on each side, TopMetal1 0.2 um inside
    variable mim 18.2
    # Rails and the pin edge
    variable vss {-22.5 -21.5}
    variable vdd {14.4 15.0}
    variable ytop 22.0
    # Vertical vss line at the right edge, up to the top plates' taps
    variable xvss 48.6
}

# Metal5 pin pad at the top edge over a vertical Metal4 line at x
proc mdac::load::top_pin {net x w} {
    variable ytop
    set h [expr {$w / 2.0}]
    mdac::rect via4 [expr {$x + 0.12 - 0.1}] [expr {$ytop - 0.45}] [expr {$x + 0.12 + 0.1}] [expr {$ytop - 0.25}]
    mdac::pin $net m5 [expr {$x + 0.12 - $h}] [expr {$ytop - 0.7}] [expr {$x + 0.12 + $h}] $ytop
}

proc mdac::point_load {} {
    namespace upvar ::mdac::load yrow yrow cload cload creset creset yinv yinv xcap xcap ycap ycap \
        mim mim vss vss vdd vdd ytop ytop xvss xvss
    namespace upvar ::mdac::sw nwenc nwenc
    mdac::start point_load
    lassign $vss vs0 vs1
    lassign $vdd vd0 vd1
    set ybot [expr {$vs0 - 0.5}]

    # Rails
    mdac::rect m1 0 $vs0 [expr {$xvss + 0.6}] $vs1
    mdac::rect m1 0 $vd0 [expr {$creset + 11.0}] $vd1

    # Substrate taps of both columns, on the vss rail
    foreach cx [list $cload $creset] {
        mdac::sw::tapstrip p [expr {$cx + 2.3}] [expr {$vs0 + 0.5}] [expr {$cx + 2.6}] [expr {$vd0 - 0.4}]
    }

    # Drive inverter: load_b in, load_n out; its well tied to vdd through its tap
    set xn [expr {$cload + 0.2}]
    set xb [expr {$cload + 10.6}]
    set yn [expr {$yinv + 0.5}]
    mdac::rect nwell [expr {$cload + 6.2}] [expr {$yinv - 1.0 - $nwenc}] [expr {$cload + 10.4}] [expr {$vd1 + 0.1}]
    mdac::sw::tapstrip n [expr {$cload + 9.6}] [expr {$yinv - 1.0}] [expr {$cload + 9.9}] [expr {$vd1 - 0.4}]
    set n [mdac::sw::dev n 1 1 [expr {$cload + 3.9}] $yn 1 0 INV_N]
    set p [mdac::sw::dev p 2 1 [expr {$cload + 7.9}] $yinv 0 0 INV_P]
    mdac::rect m1 [expr {$cload + 2.3}] [expr {$yn - 0.15}] [lindex [dict get $n s] 0] [expr {$yn + 0.15}]
    mdac::rect m1 [lindex [dict get $p s] 0] [expr {$yinv - 0.15}] [expr {$cload + 9.9}] [expr {$yinv + 0.15}]
    set yo [expr {$yinv + 0.4}]
    mdac::sw::strap [list {*}[dict get $n d] {*}[dict get $p d]] $yo $xn [expr {$xn + 0.24}]
    mdac::sw::tap3 $xn $yo
    mdac::sw::gate $n $xb
    mdac::sw::gate $p $xb

    # Gate rows: {column source-line gate-n gate-p} per function, the source line by side
    set lines [dict create]
    foreach {side sgn} {p 1 n -1} {
        set y [expr {$sgn * $yrow}]
        set fv [expr {$side eq "n"}]
        foreach {fn cx wn nfn wp nfp xs} [list \
            load $cload 4 1 4 2 [expr {$cload + ($side eq "p" ? 5.1 : 6.0)}] \
            reset $creset 2 1 4 1 [expr {$creset + 5.1}]] {
            set n [mdac::sw::dev n $wn $nfn [expr {$cx + 3.9}] $y 0 $fv TG_N_${fn}_$side]
            set p [mdac::sw::dev p $wp $nfp [expr {$cx + 7.9}] $y 1 $fv TG_P_${fn}_$side]

            # The PMOS's n-well on the load plate
            set xt [mdac::sw::island $cx $y $wp]
            mdac::rect m1 [lindex [dict get $p d] 0] [expr {$y - 0.15}] $xt [expr {$y + 0.15}]

            # Plate: drains up to the Metal5 row line
            foreach d [list $n $p] {
                mdac::sw::strap [dict get $d d] $y [lindex [dict get $d d] 0] [lindex [dict get $d d] 0]
                mdac::sw::up5 [lindex [dict get $d d] 0] $y
            }

            # Sources to the source line, inside the shorter stripes of the reset gate
            set ys [expr {$y - $sgn * ($fn eq "reset" ? 0.6 : 1.0)}]
            mdac::sw::strap [list {*}[dict get $n s] {*}[dict get $p s]] $ys $xs [expr {$xs + 0.24}]
            mdac::sw::tap3 $xs $ys
            dict lappend lines $xs $ys

            # Gates: the load's from the inverter pair, the reset's from ph1 and ph1b
            mdac::sw::gate $n [expr {$cx + 0.2}]
            mdac::sw::gate $p [expr {$cx + 10.6}]
        }

        # Row line on Metal5 from the load gates into the capacitor's plate
        mdac::rect m5 [expr {$cload + 3.0}] [expr {$y - 0.25}] [expr {$xcap - $mim / 2.0}] [expr {$y + 0.25}]
    }

    # Gate lines: load_n ends at the inverter, the others run to the pin edge
    set gy [expr {-$yrow - 2.0 - 0.22}]
    mdac::sw::vline $xn [expr {$gy - 0.4}] [expr {$yo + 0.3}]
    foreach {net x} [list load_b $xb ph1 [expr {$creset + 0.2}] ph1b [expr {$creset + 10.6}]] {
        mdac::sw::vline $x [expr {$gy - 0.4}] $ytop
        mdac::load::top_pin $net $x 0.6
    }

    # Source lines: outp and outn from their rows, vcm from the lower reset row
    foreach {net x} [list outp [expr {$cload + 5.1}] outn [expr {$cload + 6.0}] vcm [expr {$creset + 5.1}]] {
        set y0 [::tcl::mathfunc::min {*}[dict get $lines $x]]
        mdac::sw::vline $x [expr {$y0 - 0.3}] $ytop
        mdac::load::top_pin $net $x 0.6
    }

    # Capacitors: Metal5 bottom plate on the load node, TopMetal1 top plate to vss
    set cap [mdac::device cap_cmim w $mim l $mim]
    set ht [expr {$mim / 2.0 - 0.2}]
    foreach {side_name sgn} {p 1 n -1} {
        set yc [expr {$sgn * $ycap}]
        mdac::place $cap CL$side_name $xcap $yc
        # Top plate out to the right on TopMetal1, down to Metal4 at the vss line
        mdac::rect m6 [expr {$xcap + $ht - 1.0}] [expr {$yc - 1.0}] [expr {$xvss + 0.8}] [expr {$yc + 1.0}]
        mdac::rect m5 [expr {$xvss - 0.4}] [expr {$yc - 1.3}] [expr {$xvss + 0.6}] [expr {$yc + 0.7}]
        mdac::rect via5 [expr {$xvss - 0.21}] [expr {$yc - 0.31}] [expr {$xvss + 0.41}] [expr {$yc + 0.31}]
        mdac::rect via4 [expr {$xvss}] [expr {$yc - 1.1}] [expr {$xvss + 0.2}] [expr {$yc - 0.9}]
    }

    # Vss line at the right edge: from the rail up to the pin edge
    mdac::rect m4 [expr {$xvss - 0.1}] $vs0 [expr {$xvss + 0.3}] $ytop
    mdac::core::stack 1 4 [expr {$xvss + 0.1}] [expr {($vs0 + $vs1) / 2.0}]
    mdac::rect via4 [expr {$xvss}] [expr {$ytop - 0.45}] [expr {$xvss + 0.2}] [expr {$ytop - 0.25}]
    mdac::pin vss m5 [expr {$xvss - 0.4}] [expr {$ytop - 1.0}] [expr {$xvss + 0.6}] $ytop

    # Vdd: from the rail up a Metal4 line to the pin edge, between the reset column and the capacitors
    set xd [expr {$creset + 12.0}]
    mdac::rect m1 [expr {$creset + 10.0}] $vd0 [expr {$xd + 0.4}] $vd1
    mdac::core::stack 1 4 [expr {$xd + 0.1}] [expr {($vd0 + $vd1) / 2.0}]
    mdac::rect m4 [expr {$xd - 0.1}] [expr {$vd0 - 0.1}] [expr {$xd + 0.3}] $ytop
    mdac::rect via4 $xd [expr {$ytop - 0.45}] [expr {$xd + 0.2}] [expr {$ytop - 0.25}]
    mdac::pin vdd m5 [expr {$xd - 0.4}] [expr {$ytop - 1.0}] [expr {$xd + 0.6}] $ytop
}
