# Capacitor array leaf

namespace eval mdac::cap {
    # Unit halves: Metal5 plate 10.28 um, TopMetal1 8.68 um (MIM 9.08 um)
    variable hp 5.14
    variable ht 4.34
    # Pitch: 0.72 um between plates in x, a 3.82 um bus channel between rows
    variable px 11.0
    variable py 14.1
    # Bus tracks: 0.6 um from the plates (M5.f), 1.0 um wide
    variable bw 1.0
    variable bgap 0.6
    # Dummy tabs reach 3.0 um out to the vss ring on Metal4
    variable tab 3.0
    variable tabw 2.0
}

# Top-plate net of each active row, and the direction of its C1 and C2 bus
proc mdac::cap::rows {} {
    # row {top b1 b2 c1dir}
    return {
        1 {tan b1an b2an down}
        2 {tbn b1bn b2bn down}
        3 {tbp b1bp b2bp up}
        4 {tap b1ap b2ap up}
    }
}

# Bus track y range: below (down) or above (up) row j
proc mdac::cap::track {j dir} {
    variable py; variable hp; variable bgap; variable bw
    set yc [expr {$j * $py}]
    if {$dir eq "up"} {
        set y0 [expr {$yc + $hp + $bgap}]
    } else {
        set y0 [expr {$yc - $hp - $bgap - $bw}]
    }
    return [list $y0 [expr {$y0 + $bw}]]
}

proc mdac::cap_array {} {
    namespace upvar ::mdac::cap hp hp ht ht px px py py bw bw bgap bgap tab tab tabw tabw
    mdac::start cap_array
    set unit [mdac::device cap_cmim w 9.08 l 9.08]

    # Array extent
    set ncol 10
    set nrow 6
    set xl [expr {-$hp}]
    set xr [expr {($ncol - 1) * $px + $hp}]
    set yb [expr {-$hp}]
    set yt [expr {($nrow - 1) * $py + $hp}]
    # Port edge: outer edge of the vss ring
    set xp [expr {$xl - $tab}]

    # Place units; each active row holds C1 C2 C2 C1 C2 C1 C1 C2, whose two capacitors
    # share the row's centre, end one each at the dummies and meet each other in seven gaps
    set pattern {1 2 2 1 2 1 1 2}
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            set x [expr {$i * $px}]
            set y [expr {$j * $py}]
            if {$i == 0 || $i == $ncol - 1 || $j == 0 || $j == $nrow - 1} {
                set name "D_${i}_${j}"
            } else {
                set name "U_${i}_${j}"
            }
            mdac::place $unit $name $x $y
        }
    }

    # Vss ring on Metal4, under the ends of the dummy tabs
    set r0 [expr {$tab - 1.6}]
    mdac::rect m4 $xp [expr {$yb - $tab}] [expr {$xr + $tab}] [expr {$yb - $r0}]
    mdac::rect m4 $xp [expr {$yt + $r0}] [expr {$xr + $tab}] [expr {$yt + $tab}]
    mdac::rect m4 $xp [expr {$yb - $tab}] [expr {$xl - $r0}] [expr {$yt + $tab}]
    mdac::rect m4 [expr {$xr + $r0}] [expr {$yb - $tab}] [expr {$xr + $tab}] [expr {$yt + $tab}]

    # Vss ring on TopMetal1, over the dummy top plates
    mdac::rect m6 [expr {-$ht}] [expr {-$ht}] [expr {($ncol - 1) * $px + $ht}] $ht
    mdac::rect m6 [expr {-$ht}] [expr {($nrow - 1) * $py - $ht}] [expr {($ncol - 1) * $px + $ht}] [expr {($nrow - 1) * $py + $ht}]
    mdac::rect m6 [expr {-$ht}] [expr {-$ht}] $ht [expr {($nrow - 1) * $py + $ht}]
    mdac::rect m6 [expr {($ncol - 1) * $px - $ht}] [expr {-$ht}] [expr {($ncol - 1) * $px + $ht}] [expr {($nrow - 1) * $py + $ht}]

    # Tie each dummy outwards: Metal5 tab, TopVia1 to its top plate, Via4 to the ring
    set htw [expr {$tabw / 2.0}]
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            set x [expr {$i * $px}]
            set y [expr {$j * $py}]
            if {$j == 0 || $j == $nrow - 1} {
                set s [expr {$j == 0 ? -1 : 1}]
                set e [expr {$y + $s * $hp}]
                mdac::rect m5 [expr {$x - $htw}] $e [expr {$x + $htw}] [expr {$e + $s * $tab}]
                mdac::rect m6 [expr {$x - $htw}] [expr {$y + $s * $ht}] [expr {$x + $htw}] [expr {$e + $s * 1.34}]
                mdac::rect via5 [expr {$x - 0.31}] [expr {$e + $s * 0.4}] [expr {$x + 0.31}] [expr {$e + $s * 1.02}]
                mdac::rect via4 [expr {$x - $htw + 0.1}] [expr {$e + $s * ($r0 + 0.1)}] [expr {$x + $htw - 0.1}] [expr {$e + $s * ($tab - 0.1)}]
            } elseif {$i == 0 || $i == $ncol - 1} {
                set s [expr {$i == 0 ? -1 : 1}]
                set e [expr {$x + $s * $hp}]
                mdac::rect m5 $e [expr {$y - $htw}] [expr {$e + $s * $tab}] [expr {$y + $htw}]
                mdac::rect m6 [expr {$x + $s * $ht}] [expr {$y - $htw}] [expr {$e + $s * 1.34}] [expr {$y + $htw}]
                mdac::rect via5 [expr {$e + $s * 0.4}] [expr {$y - 0.31}] [expr {$e + $s * 1.02}] [expr {$y + 0.31}]
                mdac::rect via4 [expr {$e + $s * ($r0 + 0.1)}] [expr {$y - $htw + 0.1}] [expr {$e + $s * ($tab - 0.1)}] [expr {$y + $htw - 0.1}]
            }
        }
    }

    # Active rows: top plates to TopMetal2, bottom-plate tabs and buses
    set xa1 [expr {8 * $px + $hp}]
    foreach {j spec} [mdac::cap::rows] {
        lassign $spec top b1 b2 c1dir
        set c2dir [expr {$c1dir eq "up" ? "down" : "up"}]
        set y [expr {$j * $py}]

        # Buses run from the port edge to the last unit of the row
        foreach net [list $b1 $b2] dir [list $c1dir $c2dir] {
            lassign [mdac::cap::track $j $dir] t0 t1
            mdac::rect m5 $xp $t0 $xa1 $t1
            mdac::pin $net m5 $xp $t0 [expr {$xp + 0.5}] $t1
        }

        # Tab each unit to the bus of its capacitor, and lift its top plate to TopMetal2
        for {set k 0} {$k < 8} {incr k} {
            set x [expr {($k + 1) * $px}]
            set dir [expr {[lindex $pattern $k] == 1 ? $c1dir : $c2dir}]
            lassign [mdac::cap::track $j $dir] t0 t1
            if {$dir eq "up"} {
                mdac::rect m5 [expr {$x - $htw}] [expr {$y + $hp - 0.1}] [expr {$x + $htw}] $t1
            } else {
                mdac::rect m5 [expr {$x - $htw}] $t0 [expr {$x + $htw}] [expr {$y - $hp + 0.1}]
            }
            mdac::rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }

        # Join the row on TopMetal2, over every gap alike, and take it out over the dummy column
        mdac::rect m7 $xp [expr {$y - 1.0}] [expr {8.5 * $px}] [expr {$y + 1.0}]
        mdac::pin $top m7 $xp [expr {$y - 1.0}] [expr {$xp + 0.5}] [expr {$y + 1.0}]
    }

    # Grounded lines in the free tracks next to the dummy rows, as a bus has a neighbour
    foreach {j dir} {0 up 5 down} {
        lassign [mdac::cap::track $j $dir] t0 t1
        mdac::rect m5 $xp $t0 $xa1 $t1
        mdac::rect via4 [expr {$xp + 0.2}] [expr {$t0 + 0.1}] [expr {$xp + 1.4}] [expr {$t1 - 0.1}]
    }

    # Tie the substrate under the left side of the ring, up to Metal4
    set tx0 [expr {$xp + 0.3}]
    set tx1 [expr {$xp + 1.3}]
    set ty0 [expr {$yb - $tab + 0.3}]
    set ty1 [expr {$yt + $tab - 0.3}]
    box values ${tx0}um ${ty0}um ${tx1}um ${ty1}um
    sg13g2::subconn_draw
    mdac::rect m2 $tx0 $ty0 $tx1 $ty1
    mdac::rect m3 $tx0 $ty0 $tx1 $ty1
    foreach v {via1 via2 via3} {
        mdac::rect $v [expr {$tx0 + 0.06}] [expr {$ty0 + 0.06}] [expr {$tx1 - 0.06}] [expr {$ty1 - 0.06}]
    }

    # Ground port on the ring
    mdac::pin vss m4 $xp [expr {$yb - $tab}] [expr {$xp + 1.6}] [expr {$yb - $tab + 1.6}]
}
