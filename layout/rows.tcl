# Row placer and channel router for the analog leaves (OTA, CMFB)
#
# A leaf is a stack of rows, read from bottom to top. Each row holds units of the
# schematic's devices side by side; each unit is one cell of the kit's generator.
# Every terminal gets a Metal3 strap over its unit and a Metal4 riser to the
# routing channel above the row (below a capacitor row), where each net has one
# Metal3 track. Nets that reach more than one channel, and the ports, get a Metal5
# trunk at the left or right edge. The wiring is correct by construction: risers of
# a channel sit at distinct x, tracks at distinct y, trunks at distinct x.
#
# Device sizes (w, l, ng) and connections are read from the xschem netlist, so a
# size change in the schematic is a re-run of the layout.

namespace eval mdac::rows {
    # MOS stripe pitch is l + 0.38 um; the generator's channel centre sits 0.095 um below its origin
    variable cpitch 0.38
    variable oyoff 0.095
    # Minimum slot of a unit (three risers at 0.6 um), and the gap between unit bodies
    variable slotmin 1.9
    variable gap 0.5
    # Channel: track pitch and margins
    variable tpitch 0.7
    variable cmargin 0.55
    # Trunks: pitch of signal trunks, width of supply trunks
    variable trpitch 0.9
    variable trw 0.4
    variable supw 2.0
}

# Read the subcircuit of a netlist: dict name -> {model nets params}; and the port list
proc mdac::rows::read_netlist {file} {
    set f [open $file]
    set text [read $f]
    close $f
    # Join continuation lines
    regsub -all {\n\+} $text { } text
    set devs [dict create]
    set ports {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase {.subckt *} $line]} {
            set ports [lrange $line 2 end]
            continue
        }
        if {![string match {X*} $line]} continue
        set name [string range [lindex $line 0] 1 end]
        set params [dict create]
        set nets {}
        set model ""
        foreach tok [lrange $line 1 end] {
            if {[string first = $tok] > 0} {
                lassign [split $tok =] k v
                dict set params [string tolower $k] [mdac::rows::num $v]
            } else {
                lappend nets $tok
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model eq "cparasitic"} continue
        dict set devs $name [dict create model $model nets $nets params $params]
    }
    return [list $devs $ports]
}

# SPICE number in microns (u suffix) or plain
proc mdac::rows::num {v} {
    if {[regexp {^([-0-9.eE+]+)u$} $v -> n]} {return $n}
    if {[regexp {^([-0-9.eE+]+)$} $v -> n]} {return $n}
    return $v
}

# Expand a row description into units.
# Tokens: tap; dev:NAME:K (K fingers, one unit); dummy:NAME:K (K fingers like NAME, all to the rail);
# cap:NAME; res:NAME. A cap or res token with a third part x is drawn mirrored: the cap's top
# plate tab at its left and its bottom plate tab at its right, the resistor's first terminal at its right
proc mdac::rows::units {devs row} {
    set out {}
    foreach tok $row {
        set parts [split $tok :]
        set kind [lindex $parts 0]
        switch $kind {
            tap {lappend out [dict create kind tap net [lindex $parts 1]]}
            gap {lappend out [dict create kind gap]}
            dev - dummy {
                set name [lindex $parts 1]
                set d [dict get $devs $name]
                set p [dict get $d params]
                set ng [expr {[dict exists $p ng] ? int([dict get $p ng]) : 1}]
                set k [expr {[llength $parts] > 2 ? [lindex $parts 2] : $ng}]
                if {$k eq "all"} {set k $ng}
                set wf [expr {[dict get $p w] / double($ng)}]
                set type [expr {[dict get $d model] eq "sg13_lv_pmos" ? "p" : "n"}]
                if {$kind eq "dev"} {
                    lassign [dict get $d nets] nd ng_ ns nb
                } else {
                    # A dummy has every terminal and its body on one net (a rail, or the well's own net)
                    set rail [lindex $parts 3]
                    if {$rail eq ""} {set rail [expr {$type eq "p" ? "vdd" : "vss"}]}
                    lassign [list $rail $rail $rail $rail] nd ng_ ns nb
                }
                lappend out [dict create kind mos name $name type $type w $wf l [dict get $p l] nf $k \
                    d $nd g $ng_ s $ns well $nb dummy [expr {$kind eq "dummy"}]]
            }
            cap {
                set name [lindex $parts 1]
                set d [dict get $devs $name]
                set p [dict get $d params]
                lassign [dict get $d nets] top bot
                lappend out [dict create kind cap name $name w [dict get $p w] l [dict get $p l] top $top bot $bot \
                    mirror [expr {[lindex $parts 2] eq "x"}]]
            }
            res {
                set name [lindex $parts 1]
                set d [dict get $devs $name]
                set p [dict get $d params]
                lassign [dict get $d nets] r1 r2 rb
                lappend out [dict create kind res name $name model [dict get $d model] w [dict get $p w] l [dict get $p l] \
                    r1 $r1 r2 $r2 rb $rb mirror [expr {[lindex $parts 2] eq "x"}]]
            }
            default {error "unknown row token $tok"}
        }
    }
    return $out
}

# Width of a unit's slot and of its body
proc mdac::rows::unit_width {u} {
    variable cpitch; variable slotmin; variable gap
    switch [dict get $u kind] {
        tap {return $slotmin}
        gap {return 1.4}
        mos {
            set pitch [expr {[dict get $u l] + $cpitch}]
            set body [expr {[dict get $u nf] * $pitch + 0.3}]
            return [expr {max($body + $gap, $slotmin)}]
        }
        cap {return [expr {[dict get $u w] + 1.2 + 2.0}]}
        res {return [expr {[dict get $u l] + 4.0}]}
    }
}

# Lowest and highest points of a row relative to its device top line (MOS rows)
proc mdac::rows::row_span {units} {
    set wmax 0.3
    foreach u $units {
        if {[dict get $u kind] eq "mos"} {set wmax [expr {max($wmax, [dict get $u w])}]}
    }
    return [list [expr {-$wmax - 1.6}] 1.15]
}

# Record a terminal: a riser of net at x from y0 into channel ch
proc mdac::rows::riser {ch net x y} {
    variable risers
    lappend risers($ch) [list $net $x $y]
}

# Via2 onto a Metal2 point and a Metal3 strap from xa to xb at y
proc mdac::rows::strap3 {xa xb y} {
    mdac::rect m3 [expr {min($xa, $xb) - 0.15}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$y + 0.15}]
}
proc mdac::rows::via2 {x y} {
    mdac::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a MOS unit with its slot starting at x0 and its diffusion top at yt; risers into channel ch
proc mdac::rows::draw_mos {u x0 yt ch inst} {
    variable cpitch; variable oyoff
    set w [dict get $u w]
    set l [dict get $u l]
    set nf [dict get $u nf]
    set type [dict get $u type]
    set sw [mdac::rows::unit_width $u]
    set xc [expr {$x0 + $sw / 2.0}]
    set cell [mdac::device sg13_lv_${type}mos w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0]
    mdac::place $cell $inst $xc [expr {$yt - $w / 2.0 + $oyoff}]
    set pitch [expr {$l + $cpitch}]
    set yb [expr {$yt - $w}]
    # Strap heights: gate above, drain and source below the diffusion
    set yg [expr {$yt + 0.22}]
    set yg3 [expr {$yg + 0.475}]
    set yd [expr {$yb - 0.55}]
    set ys [expr {$yb - 1.15}]
    set sa [expr {$x0 + 0.3}]
    set sb [expr {$x0 + $sw - 0.3}]
    # Stripes: even ones are drains, odd ones sources; each is taken down on Metal2
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        set yy [expr {$k % 2 == 0 ? $yd : $ys}]
        mdac::rect m2 [expr {$xs - 0.1}] [expr {$yy - 0.15}] [expr {$xs + 0.1}] [expr {$yb + 0.2}]
        # The generator's stripe on a narrow device is under the Metal1 minimum area
        if {$w < 0.6} {
            mdac::rect m1 [expr {$xs - 0.15}] [expr {$yb - 0.3}] [expr {$xs + 0.15}] [expr {$yt - 0.05}]
        }
        mdac::rows::via2 $xs $yy
    }
    # Gates: the generator's Metal1 gate bar, raised on each gate to Via1 and Via2 above it
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$xc + ($k - ($nf - 1) / 2.0) * $pitch}]
        mdac::rect m1 [expr {$xg - 0.13}] [expr {$yg - 0.05}] [expr {$xg + 0.13}] [expr {$yg + 0.6}]
        mdac::rect via1 [expr {$xg - 0.1}] [expr {$yg + 0.3}] [expr {$xg + 0.1}] [expr {$yg + 0.5}]
        mdac::rect m2 [expr {$xg - 0.14}] [expr {$yg + 0.2}] [expr {$xg + 0.14}] [expr {$yg + 0.75}]
        mdac::rows::via2 $xg $yg3
    }
    mdac::rows::strap3 $sa $sb $yg3
    mdac::rows::strap3 $sa $sb $yd
    mdac::rows::strap3 $sa $sb $ys
    # Risers: gate left, source centre, drain right
    mdac::rows::riser $ch [dict get $u g] [expr {$xc - 0.6}] $yg3
    mdac::rows::riser $ch [dict get $u s] $xc $ys
    mdac::rows::riser $ch [dict get $u d] [expr {$xc + 0.6}] $yd
    return [list [expr {$xc - ($nf * $pitch + 0.3) / 2.0}] $yb [expr {$xc + ($nf * $pitch + 0.3) / 2.0}] $yt]
}

# Tap strip in a slot: substrate (n rows) or n-well (p rows), tied to the rail by a riser
proc mdac::rows::draw_tap {type net x0 yt h ch} {
    variable slotmin
    set xc [expr {$x0 + $slotmin / 2.0}]
    set tx0 [expr {$xc - 0.15}]
    set tx1 [expr {$xc + 0.15}]
    set ty0 [expr {$yt - $h}]
    set ty1 $yt
    if {$type eq "n"} {
        box values ${tx0}um ${ty0}um ${tx1}um ${ty1}um
        sg13g2::subconn_draw
    } else {
        mdac::rect nsd [expr {$tx0 - 0.07}] [expr {$ty0 - 0.07}] [expr {$tx1 + 0.07}] [expr {$ty1 + 0.07}]
        mdac::rect nsc $tx0 $ty0 $tx1 $ty1
        mdac::rect m1 $tx0 [expr {$ty0 - 0.05}] $tx1 [expr {$ty1 + 0.05}]
    }
    # Metal1 to Metal3 at the strip's top
    set y [expr {$yt + 0.4}]
    mdac::rect m1 $tx0 [expr {$yt - 0.2}] $tx1 [expr {$y + 0.2}]
    mdac::rect via1 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
    mdac::rect m2 [expr {$xc - 0.15}] [expr {$y - 0.3}] [expr {$xc + 0.15}] [expr {$y + 0.3}]
    mdac::rows::via2 $xc $y
    mdac::rows::strap3 [expr {$xc - 0.3}] [expr {$xc + 0.3}] $y
    mdac::rows::riser $ch $net $xc $y
}

# MIM capacitor with its plate centred in the slot, the plate's bottom edge at yb;
# both plates reach the channel below on Metal5
proc mdac::rows::draw_cap {u x0 yb ch inst} {
    set w [dict get $u w]
    set l [dict get $u l]
    set sw [mdac::rows::unit_width $u]
    set xc [expr {$x0 + $sw / 2.0}]
    set hp [expr {$w / 2.0 + 0.6}]
    set vp [expr {$l / 2.0 + 0.6}]
    set yc [expr {$yb + $vp}]
    set cell [mdac::device cap_cmim w $w l $l]
    mdac::place $cell $inst $xc $yc
    # Bottom plate (Metal5): a tab at the left (mirrored: right), down to the channel
    set mir [dict get $u mirror]
    set bx [expr {$mir ? $xc + $hp - 1.3 : $xc - $hp + 0.3}]
    mdac::rect m5 $bx [expr {$yb + 0.1}] [expr {$bx + 1.0}] $yb
    mdac::rows::riser $ch [dict get $u bot] [expr {$bx + 0.5}] $yb
    # Top plate (TopMetal1 over the MIM): a tab down past the plate at the right (mirrored:
    # left), TopVia1 to a Metal5 pad
    set tx1 [expr {$mir ? $xc - $w / 2.0 + 2.4 : $xc + $w / 2.0 - 0.4}]
    set tx0 [expr {$tx1 - 2.0}]
    mdac::rect m6 $tx0 [expr {$yc}] $tx1 [expr {$yb - 2.9}]
    set vx [expr {($tx0 + $tx1) / 2.0}]
    set vy [expr {$yb - 2.1}]
    mdac::rect m5 [expr {$vx - 0.7}] [expr {$vy - 0.7}] [expr {$vx + 0.7}] [expr {$vy + 0.7}]
    mdac::rect via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
    mdac::rows::riser $ch [dict get $u top] $vx [expr {$vy - 0.6}] 
    return [list [expr {$xc - $hp}] [expr {$yb - 2.9}] [expr {$xc + $hp}] [expr {$yb + 2 * $vp}]]
}

# Poly resistor (rhigh or rppd, the kit's generator of the schematic's model), laid along x
# with its guard ring, centred in the slot at yc. In a resistor row its risers are Metal3
# points for the channel above, the ring tied on its upper side. In a capacitor row (capch 1)
# the channel is below: each riser gets a Via3 and Via4 stack to a Metal5 pad, for the
# channel's Metal5 tabs, and the ring is tied on its lower side.
proc mdac::rows::draw_res {u x0 yc ch inst {capch 0}} {
    set l [dict get $u l]
    set w [dict get $u w]
    set sw [mdac::rows::unit_width $u]
    set xc [expr {$x0 + $sw / 2.0}]
    set cell [mdac::device [dict get $u model] w $w l $l bar 0]
    mdac::place $cell $inst $xc $yc 90
    variable resmark
    # Both ends: the generator's Metal2 pad, grown, and a Via2 to a Metal3 strap
    set e [expr {$l / 2.0 + 0.24}]
    set ends [list [dict get $u r1] [dict get $u r2]]
    if {[dict get $u mirror]} {set ends [lreverse $ends]}
    foreach s {-1 1} net $ends {
        set x [expr {$xc + $s * $e}]
        mdac::rect m2 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
        mdac::rows::via2 $x $yc
        set xr [expr {$x - $s * 0.7}]
        mdac::rows::strap3 $x $xr $yc
        if {$capch} {mdac::rows::stack35 $xr $yc}
        mdac::rows::riser $ch $net $xr $yc
    }
    # Guard ring to the rail: a Metal1 pad on its upper (capch: lower) side, up to Metal3;
    # the ring's contacts are centred 0.56 um outside the resistor's poly
    set dir [expr {$capch ? -1 : 1}]
    set yr [expr {$yc + $dir * ($w / 2.0 + 0.56)}]
    set y [expr {$yr + $dir * 0.35}]
    mdac::rect m1 [expr {$xc - 0.15}] [expr {$yr - $dir * 0.08}] [expr {$xc + 0.15}] [expr {$y + $dir * 0.2}]
    mdac::rect via1 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
    mdac::rect m2 [expr {$xc - 0.15}] [expr {$y - 0.3}] [expr {$xc + 0.15}] [expr {$y + 0.3}]
    mdac::rows::via2 $xc $y
    mdac::rows::strap3 [expr {$xc - 0.3}] [expr {$xc + 0.3}] $y
    if {$capch} {mdac::rows::stack35 $xc $y}
    mdac::rows::riser $ch [dict get $u rb] $xc $y
    lappend resmark [list [expr {$xc - $e - 0.5}] [expr {$yc - 0.45}] [expr {$xc + $e + 0.5}] [expr {$yc + 0.45}]]
    set hh [mdac::rows::res_half_height $u]
    return [list [expr {$xc - $l / 2.0 - 1.3}] [expr {$yc - $hh}] [expr {$xc + $l / 2.0 + 1.3}] [expr {$yc + $hh}]]
}

# Half the height of a resistor slot: half the poly width, the guard ring and its margin
proc mdac::rows::res_half_height {u} {
    return [expr {[dict get $u w] / 2.0 + 1.05}]
}

# Via3, a Metal4 pad, Via4 and a Metal5 pad on a Metal3 point
proc mdac::rows::stack35 {x y} {
    mdac::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    mdac::rect m4 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    mdac::rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    mdac::rect m5 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
}

# Draw a whole leaf: spec is a list of rows {kind name tokens}, kind n, p, res or cap.
# ports: the schematic's ports, each given a trunk with its label at the nearer of the top
# and bottom edges (edge near), or all at the top or bottom edge (edge top, bottom). inner: nets whose trunks go nearest the rows, so that their tracks are
# shortest (the sensitive nodes), in that order. right: nets whose trunks go to the right
# edge whatever their pins' mean position. quiet: bias nets whose trunks are set between
# neighbouring sensitive trunks as shields; where a side has none left, the slot stays empty.
# Without quiet ("none") the sensitive trunks are neighbours. pairs: sensitive nets that stay
# neighbours without a shield.
proc mdac::rows::leaf {devs ports spec {inner {}} {edge near} {right {}} {quiet none} {pairs {}}} {
    variable risers; variable tpitch; variable cmargin; variable trpitch; variable trw; variable supw
    variable resmark {}
    array unset risers
    set y 0.0
    set xl 1e9
    set xr -1e9
    set chans {}
    set wells {}
    set ri 0
    # Every device of the schematic is placed with all its fingers
    set placed [dict create]
    foreach row $spec {
        foreach u [mdac::rows::units $devs [lindex $row 2]] {
            if {[dict get $u kind] in {tap gap} || ([dict exists $u dummy] && [dict get $u dummy])} continue
            dict incr placed [dict get $u name] [expr {[dict exists $u nf] ? [dict get $u nf] : 1}]
        }
    }
    dict for {name d} $devs {
        set p [dict get $d params]
        set ng [expr {[dict exists $p ng] ? int([dict get $p ng]) : 1}]
        set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$got != $ng} {error "device $name: $got of $ng fingers placed"}
    }
    foreach row $spec {
        lassign $row kind rname tokens
        set units [mdac::rows::units $devs $tokens]
        set tot 0.0
        foreach u $units {set tot [expr {$tot + [mdac::rows::unit_width $u]}]}
        set x [expr {-$tot / 2.0}]
        set xl [expr {min($xl, $x)}]
        set xr [expr {max($xr, -$x)}]
        set ch "ch$ri"
        switch $kind {
            n - p {
                lassign [mdac::rows::row_span $units] lo hi
                set yt [expr {$y - $lo}]
                set h [expr {-$lo - 1.6}]
                puts "ROW $rname yt $yt x [expr {-$tot / 2.0}]" 
                set k 0
                set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
                # N-well segments of a p row: runs of units on one well net, split by gaps
                set seg {}
                foreach u $units {
                    set uw [mdac::rows::unit_width $u]
                    switch [dict get $u kind] {
                        tap {
                            set tn [dict get $u net]
                            if {$tn eq ""} {set tn $rail}
                            mdac::rows::draw_tap $kind $tn $x $yt $h $ch
                        }
                        gap {
                            if {$kind eq "p" && $seg ne ""} {lappend wells [list {*}$seg $yt $h]}
                            set seg {}
                        }
                        mos {
                            mdac::rows::draw_mos $u $x $yt $ch "${rname}_[dict get $u name]_$k"
                        }
                    }
                    if {[dict get $u kind] ne "gap"} {
                        if {$seg eq ""} {set seg [list $x [expr {$x + $uw}]]} else {lset seg 1 [expr {$x + $uw}]}
                    }
                    set x [expr {$x + $uw}]
                    incr k
                }
                if {$kind eq "p" && $seg ne ""} {lappend wells [list {*}$seg $yt $h]}
                set cy0 [expr {$yt + $hi}]
                set y $cy0
                lappend chans [list $ch $cy0]
            }
            res {
                set yc [expr {$y + 1.4}]
                set k 0
                foreach u $units {
                    if {[dict get $u kind] eq "res"} {
                        mdac::rows::draw_res $u $x $yc $ch "${rname}_[dict get $u name]"
                    }
                    set x [expr {$x + [mdac::rows::unit_width $u]}]
                    incr k
                }
                set cy0 [expr {$yc + 1.75}]
                set y $cy0
                lappend chans [list $ch $cy0]
            }
            cap {
                # Channel first (below), then the capacitors
                # A resistor in a capacitor row sits with its guard ring on the plates' bottom line
                set nets {}
                foreach u $units {
                    if {[dict get $u kind] eq "res"} {
                        lappend nets [dict get $u r1] [dict get $u r2] [dict get $u rb]
                    } else {
                        lappend nets [dict get $u top] [dict get $u bot]
                    }
                }
                set nt [llength [lsort -unique $nets]]
                set cy0 $y
                set yb [expr {$y + 2 * $cmargin + $nt * $tpitch + 3.2}]
                set hmax 0
                foreach u $units {
                    if {[dict get $u kind] eq "res"} {
                        set hh [mdac::rows::res_half_height $u]
                        mdac::rows::draw_res $u $x [expr {$yb + $hh}] $ch "${rname}_[dict get $u name]" 1
                        set hmax [expr {max($hmax, 2 * $hh)}]
                    } else {
                        mdac::rows::draw_cap $u $x $yb $ch "${rname}_[dict get $u name]"
                        set hmax [expr {max($hmax, [dict get $u l] + 1.2)}]
                    }
                    set x [expr {$x + [mdac::rows::unit_width $u]}]
                }
                lappend chans [list $ch $cy0 cap]
                set y [expr {$yb + $hmax + 1.0}]
                incr ri
                continue
            }
        }
        # Channel height from its nets
        set nets {}
        foreach r $risers($ch) {lappend nets [lindex $r 0]}
        set nt [llength [lsort -unique $nets]]
        set y [expr {$y + 2 * $cmargin + $nt * $tpitch}]
        incr ri
    }
    set ytop $y

    # N-wells over the PMOS rows
    foreach wl $wells {
        lassign $wl a b yt h
        mdac::rect nwell [expr {$a - 0.1}] [expr {$yt - $h - 0.45}] [expr {$b + 0.1}] [expr {$yt + 0.45}]
    }

    # Tracks: nets of each channel, sorted so that supplies lie outermost
    set trackof [dict create]
    set netch [dict create]
    foreach c $chans {
        lassign $c ch cy0
        set nets {}
        foreach r $risers($ch) {lappend nets [lindex $r 0]}
        set nets [lsort -unique $nets]
        # Sensitive nets (inner) apart from each other, with other nets between them
        set sens {}
        foreach n $inner {if {$n in $nets} {lappend sens $n}}
        set rest {}
        foreach n $nets {if {$n ni $sens && $n ni {vss vdd}} {lappend rest $n}}
        set mid {}
        foreach n $sens {
            lappend mid $n
            if {[llength $rest] > 0 && $n ne [lindex $sens end]} {
                lappend mid [lindex $rest 0]
                set rest [lrange $rest 1 end]
            }
        }
        set order {}
        if {"vss" in $nets} {lappend order vss}
        lappend order {*}$mid {*}$rest
        if {"vdd" in $nets} {lappend order vdd}
        set i 0
        foreach n $order {
            dict set trackof $ch,$n [expr {$cy0 + $cmargin + ($i + 0.5) * $tpitch}]
            dict lappend netch $n $ch
            incr i
        }
    }

    # Trunks: nets in more than one channel, and every port; supplies on both sides
    set rightside $right
    set left {}
    set right {}
    set trunks [dict create]
    dict for {n chs} $netch {
        if {[llength $chs] < 2 && $n ni $ports} continue
        if {$n in {vdd vss}} continue
        set sx 0.0
        set cnt 0
        foreach c $chans {
            set ch [lindex $c 0]
            foreach r $risers($ch) {
                if {[lindex $r 0] eq $n} {set sx [expr {$sx + [lindex $r 1]}]; incr cnt}
            }
        }
        if {$n in $rightside || ($cnt > 0 && $sx / $cnt > 0.0)} {lappend right $n} else {lappend left $n}
    }
    foreach n $ports {
        if {![dict exists $netch $n] && $n ni {vdd vss}} {error "port $n has no terminal"}
    }
    # Sensitive nets first, nearest the rows
    set byprio {}
    foreach side {left right} {
        set l {}
        foreach n $inner {if {$n in [set $side]} {lappend l $n}}
        foreach n [set $side] {if {$n ni $l} {lappend l $n}}
        set $side $l
    }
    # Shields between neighbouring sensitive trunks: a quiet net, or an empty slot
    if {$quiet ne "none"} {
        foreach side {left right} {
            set sens {}
            set rest {}
            foreach n [set $side] {if {$n in $inner} {lappend sens $n} else {lappend rest $n}}
            set q {}
            foreach n $rest {if {$n in $quiet} {lappend q $n}}
            set l {}
            foreach n $sens {
                set prev [lindex $l end]
                if {[llength $l] > 0 && [list $prev $n] ni $pairs && [list $n $prev] ni $pairs} {
                    if {[llength $q] > 0} {
                        lappend l [lindex $q 0]
                        set q [lrange $q 1 end]
                    } else {
                        lappend l ""
                    }
                }
                lappend l $n
            }
            foreach n $rest {if {$n ni $l} {lappend l $n}}
            set $side $l
        }
    }
    set k 0
    foreach n $left {
        if {$n ne ""} {dict set trunks $n [list [expr {$xl - 1.2 - $k * $trpitch}]]}
        incr k
    }
    set xsl [expr {$xl - 1.2 - $k * $trpitch - 0.5 - $supw / 2.0}]
    set k 0
    foreach n $right {
        if {$n ne ""} {dict set trunks $n [list [expr {$xr + 1.2 + $k * $trpitch}]]}
        incr k
    }
    set xsr [expr {$xr + 1.2 + $k * $trpitch + 0.5 + $supw / 2.0}]
    dict set trunks vss [list $xsl $xsr]
    dict set trunks vdd [list [expr {$xsl - $supw - 1.0}] [expr {$xsr + $supw + 1.0}]]

    # Draw the channels: risers, tracks, trunk landings
    set ybot 1e9
    foreach c $chans {
        lassign $c ch cy0 ckind
        set ext [dict create]
        foreach r $risers($ch) {
            lassign $r n x y0
            set ty [dict get $trackof $ch,$n]
            if {$ckind eq "cap"} {
                # Metal5 tab from the plate down to the track, Via4 and Via3 through a Metal4 pad
                mdac::rect m5 [expr {$x - 0.5}] [expr {$ty - 0.25}] [expr {$x + 0.5}] $y0
                mdac::rect via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
                mdac::rect m4 [expr {$x - 0.2}] [expr {$ty - 0.25}] [expr {$x + 0.2}] [expr {$ty + 0.25}]
                mdac::rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            } else {
                mdac::rect m4 [expr {$x - 0.12}] [expr {$y0 - 0.15}] [expr {$x + 0.12}] [expr {$ty + 0.15}]
                mdac::rect via3 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
                mdac::rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            }
            set ybot [expr {min($ybot, $y0 - 0.5)}]
            if {[dict exists $ext $n]} {
                lassign [dict get $ext $n] a b
                dict set ext $n [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set ext $n [list $x $x]
            }
        }
        dict for {n ab} $ext {
            lassign $ab a b
            set ty [dict get $trackof $ch,$n]
            if {[dict exists $trunks $n]} {
                foreach tx [dict get $trunks $n] {
                    set a [expr {min($a, $tx)}]
                    set b [expr {max($b, $tx)}]
                    mdac::rect via3 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
                    mdac::rect m4 [expr {$tx - 0.2}] [expr {$ty - 0.25}] [expr {$tx + 0.2}] [expr {$ty + 0.25}]
                    mdac::rect via4 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
                }
            }
            mdac::rect m3 [expr {$a - 0.25}] [expr {$ty - 0.15}] [expr {$b + 0.25}] [expr {$ty + 0.15}]
        }
    }

    # Substrate guard ring around the rows, between them and the trunks, tied to every
    # ground track that crosses it
    set gl0 [expr {$xl - 0.75}]
    set gr1 [expr {$xr + 0.75}]
    set gb0 [expr {min($ybot, 0.0) - 0.9}]
    set gt1 [expr {$ytop + 0.6}]
    foreach {a b c d} [list $gl0 $gb0 [expr {$gl0 + 0.3}] $gt1 [expr {$gr1 - 0.3}] $gb0 $gr1 $gt1 \
                           $gl0 $gb0 $gr1 [expr {$gb0 + 0.3}] $gl0 [expr {$gt1 - 0.3}] $gr1 $gt1] {
        box values ${a}um ${b}um ${c}um ${d}um
        sg13g2::subconn_draw
    }
    foreach c $chans {
        set ch [lindex $c 0]
        if {![dict exists $trackof $ch,vss]} continue
        set ty [dict get $trackof $ch,vss]
        foreach x [list [expr {$gl0 + 0.15}] [expr {$gr1 - 0.15}]] {
            mdac::rect via1 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            mdac::rect m2 [expr {$x - 0.15}] [expr {$ty - 0.3}] [expr {$x + 0.15}] [expr {$ty + 0.3}]
            mdac::rows::via2 $x $ty
        }
    }
    set ytop [expr {$gt1 + 0.3}]
    set ybot [expr {$gb0 - 0.3}]

    # Trunks from their lowest track to the top edge (ports) or their highest track
    dict for {n txs} $trunks {
        set ys {}
        foreach c $chans {
            set ch [lindex $c 0]
            if {[dict exists $trackof $ch,$n]} {lappend ys [dict get $trackof $ch,$n]}
        }
        set sup [expr {$n in {vdd vss}}]
        set hw [expr {$sup ? $supw / 2.0 : $trw / 2.0}]
        set y0 [expr {$sup ? $ybot : [::tcl::mathfunc::min {*}$ys] - 0.3}]
        set y1 [expr {$sup ? $ytop : [::tcl::mathfunc::max {*}$ys] + 0.3}]
        # A port's trunk runs on to the nearer edge, where its label sits
        set top 1
        if {$n in $ports && !$sup} {
            set low [expr {($y0 + $y1) / 2.0 < ($ybot + $ytop) / 2.0}]
            if {$edge eq "bottom"} {set low 1}
            if {$edge eq "top"} {set low 0}
            if {$low} {set y0 $ybot; set top 0} else {set y1 $ytop}
        }
        foreach tx $txs {
            mdac::rect m5 [expr {$tx - $hw}] $y0 [expr {$tx + $hw}] $y1
        }
        if {$n in $ports} {
            set tx [lindex $txs 0]
            if {$top} {
                mdac::pin $n m5 [expr {$tx - $hw}] [expr {$y1 - 0.6}] [expr {$tx + $hw}] $y1
            } else {
                mdac::pin $n m5 [expr {$tx - $hw}] $y0 [expr {$tx + $hw}] [expr {$y0 + 0.6}]
            }
        }
    }
    # Record the trunks and the extent for the level above
    set ::mdac::trunks($::mdac::cur) $trunks
    return [list $xl $ybot $xr $ytop]
}
