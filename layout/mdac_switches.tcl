# MDAC switches leaf

namespace eval mdac::sw {
    variable axis 35.25
    # Matrix rows: name bank b y side. The outer rows sit 6.5 um from their
    # neighbours, so that their n-well islands clear the next island and the drive
    # inverters' well by the space between wells at different potentials (NW.b1).
    variable rows {
        b1ap a 1 61.25 p
        b2ap a 2 54.75 p
        b1bp b 1 47.75 p
        b2bp b 2 40.75 p
        b2bn b 2 29.75 n
        b1bn b 1 22.75 n
        b2an a 2 15.75 n
        b1an a 1 9.25 n
    }
    # Capacitor-array bus centres at the right edge
    variable bus {
        b1ap 62.64 b2ap 50.16 b1bp 48.54 b2bp 36.06
        b2bn 34.44 b1bn 21.96 b2an 20.34 b1an 7.86
    }
    # Top plates: net y side bank
    variable tops {tap 56.4 p a tbp 42.3 p b tbn 28.2 n b tan 14.1 n a}
    # Column pairs: function x
    variable cols {out 9.5 in 22.5 pos 35.5 neg 48.5 mid 61.5}
    # Leaf edges
    variable xr 78.0
    variable ytop 79.0
    variable ybot 2.8
    # Rails: vss at the bottom, vdd at the top
    variable vss {4.0 5.0}
    variable vdd {77.4 78.0}
    # Jog of the row lines
    variable xjog 75.0
    # Drive inverters: P centre of the lowest, and pitch
    variable yinv 66.7
    # A well's enclosure of P+ (NW.c); the rows and inverters above keep wells at different
    # potentials 1.8 um apart (NW.b1), which the kit's DRC checks
    variable nwenc 0.31
    variable pinv 3.0
}

# Device sizes: width of a finger (at most 4 um) and fingers, as {w nf}.
# out and in: 8 / 16 um; pos and neg: 3 / 6 um for C1, 6 / 12 um for C2; mid: 6 / 12 um for both.
proc mdac::sw::size {fn b type} {
    set t {
        out,1,n {4 2} out,1,p {4 4} out,2,n {4 1} out,2,p {4 2}
        in,1,n {4 2} in,1,p {4 4} in,2,n {4 2} in,2,p {4 4}
        ref,1,n {3 1} ref,1,p {3 2} ref,2,n {3 2} ref,2,p {4 3}
    }
    if {$fn eq "mid"} {set b 2}
    if {$fn in {pos neg mid}} {set fn ref}
    return [dict get $t $fn,$b,$type]
}

# N-well island of one PMOS at the column pair cx, centred at y, for fingers of width w,
# with an n-tap at its right edge. Returns the tap's x.
proc mdac::sw::island {cx y w} {
    variable nwenc
    set h [expr {$w / 2.0 + $nwenc}]
    mdac::rect nwell [expr {$cx + 6.2}] [expr {$y - $h}] [expr {$cx + 10.4}] [expr {$y + $h}]
    set t [expr {$w / 2.0 - 0.2}]
    tapstrip n [expr {$cx + 9.6}] [expr {$y - $t}] [expr {$cx + 9.9}] [expr {$y + $t}]
    return [expr {$cx + 9.6}]
}

# Place a generated MOS with its channel centred at (x, yc).
# fh mirrors it left-right, fv upside down (gate contact below).
# Returns a dict: d, s (stripe x lists), gx (first gate x), gy (gate via centre),
# half (stripe half-length), w.
proc mdac::sw::dev {type w nf x yc fh fv inst} {
    set cell [mdac::device sg13_lv_${type}mos w $w l 0.13 nf $nf topc 1 botc 0 conn_gates 1]
    set orient [lindex {0 h v 180} [expr {$fh + 2 * $fv}]]
    set oy [expr {$fv ? $yc - 0.095 : $yc + 0.095}]
    mdac::place $cell $inst $x $oy $orient
    set sx [expr {$fh ? -1 : 1}]
    set d {}
    set s {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $sx * ($k - $nf / 2.0) * 0.51}]
        if {$k % 2 == 0} {lappend d $xs} else {lappend s $xs}
    }
    set gx [expr {$x + $sx * (0 - ($nf - 1) / 2.0) * 0.51}]
    set gy [expr {$fv ? $yc - $w / 2.0 - 0.22 : $yc + $w / 2.0 + 0.22}]
    return [dict create d $d s $s gx $gx gy $gy yc $yc half [expr {$w / 2.0 - 0.18}] w $w]
}

# Via2 on stripes at y, and a Metal3 strap over them from xa to xb
proc mdac::sw::strap {xs y xa xb} {
    foreach x $xs {
        mdac::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set lo [::tcl::mathfunc::min $xa $xb {*}$xs]
    set hi [::tcl::mathfunc::max $xa $xb {*}$xs]
    # Keep the strap over the minimum area (M3.d)
    if {$hi - $lo < 0.3} {
        set lo [expr {($lo + $hi) / 2.0 - 0.15}]
        set hi [expr {$lo + 0.3}]
    }
    mdac::rect m3 [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$hi + 0.15}] [expr {$y + 0.15}]
}

# Via3 from a Metal3 strap to a vertical Metal4 line starting at x (0.24 um wide)
proc mdac::sw::tap3 {x y} {
    mdac::rect via3 [expr {$x + 0.02}] [expr {$y - 0.1}] [expr {$x + 0.22}] [expr {$y + 0.1}]
}

# Vertical Metal4 line, 0.24 um wide
proc mdac::sw::vline {x y0 y1} {
    mdac::rect m4 $x $y0 [expr {$x + 0.24}] $y1
}

# Stack from a Metal3 strap up to Metal5 at (x, y)
proc mdac::sw::up5 {x y} {
    mdac::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    mdac::rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    mdac::rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate via and a Metal3 stub from the gate to a Metal4 line at xl
proc mdac::sw::gate {g xl} {
    set gx [dict get $g gx]
    set gy [dict get $g gy]
    # Grow the gate pad away from the channel to the minimum Metal2 area (M2.d)
    set out [expr {$gy > [dict get $g yc] ? 1 : -1}]
    mdac::rect m2 [expr {$gx - 0.12}] [expr {$gy - $out * 0.1}] [expr {$gx + 0.12}] [expr {$gy + $out * 0.55}]
    mdac::rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    set lo [expr {min($gx - 0.1, $xl)}]
    set hi [expr {max($gx + 0.1, $xl + 0.24)}]
    mdac::rect m3 [expr {$lo - 0.05}] [expr {$gy - 0.15}] [expr {$hi + 0.05}] [expr {$gy + 0.15}]
    tap3 $xl $gy
}

# Substrate (psc) or n-well (nsc) tap strip in the box, with Metal1 over it
proc mdac::sw::tapstrip {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    if {$kind eq "p"} {
        sg13g2::subconn_draw
    } else {
        mdac::rect nsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
        mdac::rect nsc $x0 $y0 $x1 $y1
        mdac::rect m1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    }
}

# Stack of vias from Metal1 to Metal3 on a pad at (x, y)
proc mdac::sw::m1to3 {x y} {
    mdac::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    mdac::rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    mdac::rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    mdac::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    mdac::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drive names of a column pair, by line index
proc mdac::sw::drives {fn} {
    if {$fn eq "in"} {return {bin_a}}
    return [list b1${fn}_a b2${fn}_a b1${fn}_b b2${fn}_b]
}

proc mdac::sw::drive_index {fn bank b} {
    if {$fn eq "in"} {return 0}
    return [expr {($bank eq "a" ? 0 : 2) + $b - 1}]
}

# Source line of a transmission gate: its x, and whether it is line B
proc mdac::sw::srcx {fn side cx} {
    set a [expr {$cx + 5.1}]
    set b [expr {$cx + 5.7}]
    switch $fn {
        pos {return [expr {$side eq "p" ? $a : $b}]}
        neg {return [expr {$side eq "p" ? $b : $a}]}
        default {return $a}
    }
}

proc mdac::mdac_switches {} {
    namespace upvar ::mdac::sw axis axis rows rows bus bus tops tops cols cols \
        xr xr ytop ytop ybot ybot vss vss vdd vdd xjog xjog yinv yinv pinv pinv \
        nwenc nwenc
    mdac::start mdac_switches

    # Rails
    lassign $vss vs0 vs1
    lassign $vdd vd0 vd1
    mdac::rect m1 0 $vs0 $xr $vs1
    mdac::rect m1 9.0 $vd0 $xjog $vd1
    mdac::pin vss m1 0 $vs0 0.5 $vs1
    mdac::pin vdd m1 9.0 $vd0 9.5 $vd1

    # ---------------- Bottom-plate matrix ----------------
    foreach {fn cx} $cols {
        set drv [mdac::sw::drives $fn]
        set nd [llength $drv]
        # Substrate tap; the drive inverters' n-well, tied to vdd by its tap, which
        # reaches the vdd rail. The transmission gates' PMOS have islands of their own.
        mdac::sw::tapstrip p [expr {$cx + 2.3}] 4.5 [expr {$cx + 2.6}] 77.0
        mdac::rect nwell [expr {$cx + 6.2}] [expr {$yinv - 1.0 - $nwenc}] [expr {$cx + 10.4}] 78.1
        mdac::sw::tapstrip n [expr {$cx + 9.6}] [expr {$yinv - 1.0}] [expr {$cx + 9.9}] 77.6

        # Drive lines: inputs (X_b) from the top edge, inverted (X_n) from the inverters
        for {set i 0} {$i < $nd} {incr i} {
            set xn [expr {$cx + 0.2 + 0.5 * $i}]
            set xb [expr {$cx + 10.6 + 0.5 * $i}]
            set yi [expr {$yinv + $pinv * $i}]
            mdac::sw::vline $xb 6.0 $ytop
            mdac::pin [lindex $drv $i]_b m4 $xb [expr {$ytop - 0.5}] [expr {$xb + 0.24}] $ytop
            mdac::sw::vline $xn 6.0 [expr {$yi + 0.6}]

            # Inverter: NMOS (source left, to the substrate tap), PMOS (source right, to the n-well tap)
            set yn [expr {$yi + 0.5}]
            set n [mdac::sw::dev n 1 1 [expr {$cx + 3.9}] $yn 1 0 INV_N_${fn}_$i]
            set p [mdac::sw::dev p 2 1 [expr {$cx + 7.9}] $yi 0 0 INV_P_${fn}_$i]
            mdac::rect m1 [expr {$cx + 2.3}] [expr {$yn - 0.15}] [lindex [dict get $n s] 0] [expr {$yn + 0.15}]
            mdac::rect m1 [lindex [dict get $p s] 0] [expr {$yi - 0.15}] [expr {$cx + 9.9}] [expr {$yi + 0.15}]
            set yo [expr {$yi + 0.4}]
            mdac::sw::strap [list {*}[dict get $n d] {*}[dict get $p d]] $yo $xn [expr {$xn + 0.24}]
            mdac::sw::tap3 $xn $yo
            mdac::sw::gate $n $xb
            mdac::sw::gate $p $xb
        }

        # Transmission gates, one per row that this source serves
        foreach {row bank b y side} $rows {
            if {$fn eq "in" && $bank ne "a"} continue
            set fv [expr {$side eq "n"}]
            set s [expr {$fv ? -1 : 1}]
            set i [mdac::sw::drive_index $fn $bank $b]
            set xn [expr {$cx + 0.2 + 0.5 * $i}]
            set xb [expr {$cx + 10.6 + 0.5 * $i}]
            set xs [mdac::sw::srcx $fn $side $cx]
            lassign [mdac::sw::size $fn $b n] wn nfn
            lassign [mdac::sw::size $fn $b p] wp nfp
            set n [mdac::sw::dev n $wn $nfn [expr {$cx + 3.9}] $y 0 $fv TG_N_${fn}_$row]
            set p [mdac::sw::dev p $wp $nfp [expr {$cx + 7.9}] $y 1 $fv TG_P_${fn}_$row]
            # The PMOS's n-well on its bottom plate: the outer drain stripe to the island's tap
            set xt [mdac::sw::island $cx $y $wp]
            mdac::rect m1 [lindex [dict get $p d] 0] [expr {$y - 0.15}] $xt [expr {$y + 0.15}]
            # Bottom plate: drains up to the row line
            foreach d [list $n $p] {
                mdac::sw::strap [dict get $d d] $y [lindex [dict get $d d] 0] [lindex [dict get $d d] 0]
                mdac::sw::up5 [lindex [dict get $d d] 0] $y
            }
            # Source: both sources to the source line
            set ys [expr {$y - $s * 1.0}]
            mdac::sw::strap [list {*}[dict get $n s] {*}[dict get $p s]] $ys $xs [expr {$xs + 0.24}]
            mdac::sw::tap3 $xs $ys
            # Gates
            mdac::sw::gate $n $xn
            mdac::sw::gate $p $xb
        }
    }

    # Source lines and their ports
    foreach {fn cx} $cols {
        set a [expr {$cx + 5.1}]
        set b [expr {$cx + 5.7}]
        switch $fn {
            out {
                # outp above the axis, outn below, the output reset between them
                mdac::sw::vline $a [expr {$axis + 0.35}] 78.7
                mdac::sw::vline $a 2.9 [expr {$axis - 0.35}]
                mdac::rect via4 [expr {$a + 0.02}] 78.3 [expr {$a + 0.22}] 78.6
                mdac::rect m5 0 78.2 [expr {$a + 0.24}] 78.7
                mdac::pin outp m5 0 78.2 0.5 78.7
                mdac::rect via4 [expr {$a + 0.02}] 3.0 [expr {$a + 0.22}] 3.3
                mdac::rect m5 0 2.9 [expr {$a + 0.24}] 3.4
                mdac::pin outn m5 0 2.9 0.5 3.4
            }
            in {
                mdac::sw::vline $a 52.0 $ytop
                mdac::pin vinap m4 $a [expr {$ytop - 0.5}] [expr {$a + 0.24}] $ytop
                mdac::sw::vline $a $ybot 18.5
                mdac::pin vinan m4 $a $ybot [expr {$a + 0.24}] [expr {$ybot + 0.5}]
            }
            pos - neg {
                mdac::sw::vline $a 6.0 $ytop
                mdac::sw::vline $b 6.0 $ytop
            }
            mid {
                mdac::sw::vline $a 6.0 $ytop
                mdac::pin vcm m4 $a [expr {$ytop - 0.5}] [expr {$a + 0.24}] $ytop
            }
        }
    }
    # Join line A (refp) and line B (refn) of the pos and neg columns above the inverters
    set xpa [expr {[dict get $cols pos] + 5.1}]
    set xna [expr {[dict get $cols neg] + 5.1}]
    foreach {net x0 x1 y0} [list refp $xpa $xna 78.3 refn [expr {$xpa + 0.6}] [expr {$xna + 0.6}] 77.5] {
        mdac::rect m5 $x0 $y0 [expr {$x1 + 0.24}] [expr {$y0 + 0.4}]
        foreach x [list $x0 $x1] {
            mdac::rect via4 [expr {$x + 0.02}] [expr {$y0 + 0.1}] [expr {$x + 0.22}] [expr {$y0 + 0.3}]
        }
        mdac::pin $net m4 $x0 [expr {$ytop - 0.5}] [expr {$x0 + 0.24}] $ytop
    }

    # Output reset at the axis in the out column: outp to outn, ph1 and ph1b. Its PMOS
    # has fingers of 2 um, so that its vdd well fits between the islands of the rows
    # b2bp and b2bn at the space between wells at different potentials.
    set cx [dict get $cols out]
    set n [mdac::sw::dev n 4 1 [expr {$cx + 3.9}] $axis 0 0 RST_O_N]
    set p [mdac::sw::dev p 2 4 [expr {$cx + 7.9}] $axis 1 0 RST_O_P]
    set a [expr {$cx + 5.1}]
    mdac::sw::strap [list {*}[dict get $n d] {*}[dict get $p d]] [expr {$axis + 0.55}] $a [expr {$a + 0.24}]
    mdac::sw::tap3 $a [expr {$axis + 0.55}]
    mdac::sw::strap [list {*}[dict get $n s] {*}[dict get $p s]] [expr {$axis - 0.55}] $a [expr {$a + 0.24}]
    mdac::sw::tap3 $a [expr {$axis - 0.55}]
    # Its well's tap to vdd: Metal3 on the axis to a Metal4 line over the out column's
    # PMOS, which comes down from the vdd rail 1.9 um from the outp line (beside it, in the
    # free source slot, it took 6 fF from outp alone)
    set xt [mdac::sw::island $cx $axis 2]
    set xv [expr {$cx + 7.2}]
    set xm [expr {$xt + 0.15}]
    mdac::rect via1 [expr {$xm - 0.1}] [expr {$axis - 0.1}] [expr {$xm + 0.1}] [expr {$axis + 0.1}]
    mdac::rect m2 [expr {$xm - 0.25}] [expr {$axis - 0.15}] [expr {$xm + 0.25}] [expr {$axis + 0.15}]
    mdac::rect via2 [expr {$xm - 0.1}] [expr {$axis - 0.1}] [expr {$xm + 0.1}] [expr {$axis + 0.1}]
    mdac::rect m3 $xv [expr {$axis - 0.15}] [expr {$xm + 0.25}] [expr {$axis + 0.15}]
    mdac::sw::tap3 $xv $axis
    set yr [expr {($vd0 + $vd1) / 2.0}]
    mdac::sw::vline $xv [expr {$axis - 0.15}] [expr {$yr + 0.25}]
    mdac::sw::m1to3 [expr {$xv + 0.12}] $yr
    mdac::sw::tap3 $xv $yr
    set xph1b [expr {$cx + 12.6}]
    mdac::sw::vline $xph1b [expr {$axis + 1.0}] $ytop
    mdac::pin ph1b m4 $xph1b [expr {$ytop - 0.5}] [expr {$xph1b + 0.24}] $ytop
    mdac::sw::gate $p $xph1b

    # Row lines on Metal5, jogging to the buses at the right edge
    foreach {row bank b y side} $rows {
        set yb [dict get $bus $row]
        set x0 [expr {[dict get $cols out] + 3.0}]
        mdac::rect m5 $x0 [expr {$y - 0.25}] [expr {$xjog + 0.5}] [expr {$y + 0.25}]
        mdac::rect m5 $xjog [expr {min($y, $yb) - 0.25}] [expr {$xjog + 0.5}] [expr {max($y, $yb) + 0.25}]
        mdac::rect m5 $xjog [expr {$yb - 0.5}] $xr [expr {$yb + 0.5}]
        mdac::pin $row m5 [expr {$xr - 0.5}] [expr {$yb - 0.5}] $xr [expr {$yb + 0.5}]
    }

    # ---------------- Top-plate column ----------------
    mdac::sw::tapstrip p 0.4 4.5 0.7 77.0
    # Vertical lines: vcms and the switch gates, from the top edge
    set xvcms 5.6
    set gl {top_a 6.4 top_b 6.9 sum_a 7.4 sum_b 7.9 ph1 8.4}
    mdac::sw::vline $xvcms 14.8 $ytop
    mdac::pin vcms m4 $xvcms [expr {$ytop - 0.5}] [expr {$xvcms + 0.24}] $ytop
    foreach {net x} $gl {
        mdac::sw::vline $x 11.5 $ytop
        mdac::pin $net m4 $x [expr {$ytop - 0.5}] [expr {$x + 0.24}] $ytop
    }

    foreach {top y side bank} $tops {
        set fv [expr {$side eq "n"}]
        set s [expr {$fv ? -1 : 1}]
        # Summing switch (gate above on the p side), top switch (gate below)
        set m [mdac::sw::dev n 4 2 3.0 $y 0 $fv SUM_$top]
        set t [mdac::sw::dev n 4 1 4.6 $y 0 [expr {1 - $fv}] TOP_$top]
        mdac::sw::strap [list {*}[dict get $m d] {*}[dict get $t d]] $y 3.0 3.0
        set ys [expr {$y - $s * 1.0}]
        mdac::sw::strap [dict get $m s] $ys 1.4 1.4
        mdac::sw::strap [dict get $t s] $ys $xvcms [expr {$xvcms + 0.24}]
        mdac::sw::tap3 $xvcms $ys
        mdac::sw::gate $m [dict get $gl sum_$bank]
        mdac::sw::gate $t [dict get $gl top_$bank]

        # Top plate down from TopMetal2 to the drain strap
        mdac::sw::up5 3.0 $y
        mdac::rect via5 2.69 [expr {$y - 0.31}] 3.31 [expr {$y + 0.31}]
        mdac::rect m6 2.05 [expr {$y - 0.95}] 3.95 [expr {$y + 0.95}]
        mdac::rect via6 2.05 [expr {$y - 0.95}] 3.95 [expr {$y + 0.95}]
        mdac::rect m7 2.05 [expr {$y - 1.0}] $xr [expr {$y + 1.0}]
        mdac::pin $top m7 [expr {$xr - 0.5}] [expr {$y - 1.0}] $xr [expr {$y + 1.0}]

        # Grounded TopMetal1 under the top plate's way over the matrix
        mdac::rect m6 5.6 [expr {$y - 6.0}] $xr [expr {$y + 6.0}]
    }

    # Summing nodes: one vertical line per side, reset switches near the axis
    foreach {net side} {sump p sumn n} {
        set s [expr {$side eq "n" ? -1 : 1}]
        set fv [expr {$side eq "n"}]
        set yr [expr {$axis + $s * 2.2}]
        set r [mdac::sw::dev n 2 1 3.0 $yr 0 $fv RST_$net]
        set yd [expr {$yr + $s * 0.4}]
        set yq [expr {$yr - $s * 0.4}]
        mdac::sw::strap [dict get $r d] $yd 0.15 0.15
        mdac::sw::strap [dict get $r s] $yq $xvcms [expr {$xvcms + 0.24}]
        mdac::sw::tap3 $xvcms $yq
        mdac::sw::gate $r [dict get $gl ph1]
        # Line from the outer summing switch to the exit at the left edge
        set yfar [expr {$axis + $s * 21.15 - $s * 1.0}]
        mdac::rect m3 1.4 [expr {min($yd, $yfar) - 0.15}] 1.7 [expr {max($yd, $yfar) + 0.15}]
        mdac::pin $net m3 0 [expr {$yd - 0.15}] 0.5 [expr {$yd + 0.15}]
    }
    # Ground line on the axis between the summing nodes
    mdac::rect m3 0 [expr {$axis - 0.15}] 2.3 [expr {$axis + 0.15}]
    mdac::sw::m1to3 0.55 $axis

    # Output reset N gate to ph1
    mdac::sw::gate $n [dict get $gl ph1]

    # Shield spine at the right edge, down to the vss rail
    mdac::rect m6 76.0 3.8 $xr 58.9
    set xv 77.0
    set yv [expr {($vs0 + $vs1) / 2.0}]
    mdac::rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    mdac::rect via4 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
    mdac::rect m4 [expr {$xv - 0.15}] [expr {$yv - 0.25}] [expr {$xv + 0.15}] [expr {$yv + 0.25}]
    mdac::rect via3 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
    mdac::sw::m1to3 $xv $yv
}
