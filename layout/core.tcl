# Polagil core layout: kit devices in rows, straight metal in the channels above or below them
units microns
drc off
snap internal
gds readonly true
gds read build/layout/kit_cells.gds

# CORE_CELL names another cell to draw: polagil_bias, or polagil_conv_int for the unit conveyor alone
set top polagil_core
if {[info exists env(CORE_CELL)]} {set top $env(CORE_CELL)}
load $top -silent
tech unlock *

# wiring plan
# M1 and M2 stay inside a device or a follower group. Every other pin rises or falls on a vertical
# Metal3 stub to a Metal4 track of its net in the channel; a net on several channels gets a
# vertical Metal5 spine.
set gap 2.0
set track_pitch 1.0
set spine_pitch 1.2
set vias {}
set tracks [dict create]
set spines {}

proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# contacts are painted after all metal, so no later metal can cover them
proc via {type x y {wx 0.22} {wy 0.22}} {
    lappend ::vias [list $type [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]]
}

# M2 landing of a pin: via1 onto the device's Metal1 and a pad long enough for the area rule
proc m1_pin {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.33}] [expr {$y - 0.13}] [expr {$x + 0.33}] [expr {$y + 0.13}]
}

# place a cell with its origin at x y and return the bounding box
proc place {cell name x y} {
    set use [getcell $cell child 0 0 parent [g $x] [g $y]]
    identify $name
    select cell $name
    set b [box values]
    select clear
    return $b
}

# the local box of a cell, from one trial placement at the origin
proc local_box {cell} {
    if {![info exists ::local($cell)]} {
        set use [getcell $cell child 0 0 parent 0 0]
        select cell $use
        set ::local($cell) [box values]
        delete
        select clear
    }
    return $::local($cell)
}

# Magic's own MOS generator: gates joined at both ends, no Metal2 of its own on source and drain.
# Without the bottom contacts its pSD falls short of the gate (pSD.i1).
proc mos_cell {type w l nf} {
    set key $type/$w/$l/$nf
    if {![info exists ::mos($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type mos_tmp w $w l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 100 \
            conn_gates 1 topc 1 botc 1 doports 0
        set ::mos($key) [instance list celldef mos_tmp]
        select cell mos_tmp
        delete
        select clear
    }
    return $::mos($key)
}

# One MOS: drains joined on an M2 strap near the top, sources near the bottom, the gate strap
# led out to the right of the ring and the bulk taken low on the ring's left side, whose
# Metal1 is too narrow for a via and is widened there.
proc mos {name type w l nf d g s b x0 y0} {
    set cell [mos_cell $type $w $l $nf]
    set lb [local_box $cell]
    set x [expr {$x0 - [lindex $lb 0]}]
    set y [expr {$y0 - [lindex $lb 1]}]
    set bb [place $cell $name $x $y]
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.51}]
    set yd [expr {$y + $w / 2.0 - 0.5}]
    set ys [expr {$y - $w / 2.0 + 0.5}]
    foreach parity {0 1} ystrap [list $yd $ys] {
        set first {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xk [expr {$x + ($k - $nf / 2.0) * $pitch}]
            via via1 $xk $ystrap
            if {$first eq {}} {set first $xk}
            set last $xk
        }
        if {$last - $first < 0.4} {
            set first [expr {$first - 0.22}]
            set last [expr {$last + 0.22}]
        }
        rect metal2 [expr {$first - 0.16}] [expr {$ystrap - 0.13}] [expr {$last + 0.16}] [expr {$ystrap + 0.13}]
    }
    set xg [expr {$x + $ring_x + 0.6}]
    set yg [expr {$y + $w / 2.0 + 0.125}]
    rect metal2 [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0 - 0.2}] [expr {$yg - 0.145}] [expr {$xg + 0.16}] [expr {$yg + 0.145}]
    set xb [expr {$x - $ring_x}]
    set yb [expr {$y - $w / 2.0 + 0.4}]
    rect metal1 [expr {$xb - 0.11}] [expr {$yb - 0.25}] [expr {$xb + 0.11}] [expr {$yb + 0.25}]
    via via1 $xb $yb
    rect metal2 [expr {$xb - 0.13}] [expr {$yb - 0.33}] [expr {$xb + 0.13}] [expr {$yb + 0.33}]
    set x_d [expr {$x - $nf * $pitch / 2.0}]
    set ::geom($name) [list $x $y $w $pitch $ring_x $nf]
    return [list $bb [list [list $d $x_d $yd m2] [list $s [expr {$x_d + $pitch}] $ys m2] \
        [list $g $xg $yg m2] [list $b $xb $yb m2]]]
}

# npn13G2 from the kit's PCell, Nx = 1 or 2; both keep the same pin places
proc npn {name nx c b e x0 y0} {
    set cell npn13G2_x$nx
    set lb [local_box $cell]
    set x [expr {$x0 - [lindex $lb 0]}]
    set y [expr {$y0 - [lindex $lb 1]}]
    set bb [place $cell $name $x $y]
    m1_pin [expr {$x - 0.65}] [expr {$y + 1.13}]
    m1_pin [expr {$x + 0.65}] [expr {$y - 1.14}]
    set ::geom($name) [list $x $y]
    return [list $bb [list [list $c [expr {$x - 0.65}] [expr {$y + 1.13}] m2] \
        [list $b [expr {$x + 0.65}] [expr {$y - 1.14}] m2] [list $e $x $y m2]]]
}

# substrate tap for the npn13G2 and poly resistors of a row
proc tap {name net x0 y0} {
    rect psubdiffcont $x0 $y0 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}]
    set x [expr {$x0 + 0.4}]
    set y [expr {$y0 + 0.4}]
    m1_pin $x $y
    return [list [list $x0 $y0 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}]] [list [list $net $x $y m2]]]
}

# Resistors from the kit's PCells: long ones turned along x with contacts at both ends,
# short wide ones upright with a contact strip at the bottom and the top.
proc res {name cell long length n1 n2 x0 y0} {
    set lb [local_box $cell]
    set x [expr {$x0 - [lindex $lb 0]}]
    set y [expr {$y0 - [lindex $lb 1]}]
    set bb [place $cell $name $x $y]
    if {$long} {
        set yc [expr {$y + ([lindex $lb 1] + [lindex $lb 3]) / 2.0}]
        set p1 [list [expr {$x - 0.28}] $yc]
        set p2 [list [expr {$x + $length + 0.28}] $yc]
    } else {
        set p1 [list [expr {$x + 0.4}] [expr {$y + 1.38}]]
        set p2 [list [expr {$x + 1.2}] [expr {$y - 0.28}]]
    }
    m1_pin {*}$p1
    m1_pin {*}$p2
    # rsil's contact strips are 0.26 um wide, under Via1's end-cap enclosure (V1.c1)
    if {[string match rsil* $cell]} {
        foreach p [list $p1 $p2] {
            lassign $p px py
            rect metal1 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
        }
    }
    return [list $bb [list [list $n1 {*}$p1 m2] [list $n2 {*}$p2 m2]]]
}

# cap_cmim from the kit's PCell. The top plate leaves on a TopMetal1 strip past the Metal5 plate
# and drops to Metal4 there; the bottom plate drops from its own edge. dir is the side of the pins.
proc mim {name side top bottom dir x0 y0} {
    set cell cmim_[string map {. p} $side]
    set lb [local_box $cell]
    set x [expr {$x0 - [lindex $lb 0]}]
    set y [expr {$y0 - [lindex $lb 1]}]
    set bb [place $cell $name $x $y]
    return [mim_leads $bb $x $y $side $side $top $bottom $dir]
}

# leads of a MIM whose plate spans width x height from x y, taken out at the middle of the
# first width
proc mim_leads {bb x y width height top bottom dir} {
    set xc [expr {$x + $width / 2.0}]
    if {$dir eq "up"} {
        set edge [expr {$y + $height}]
        set sign 1
    } else {
        set edge $y
        set sign -1
    }
    set yt [expr {$edge + $sign * 2.1}]
    set ystrip [expr {$edge - $sign * 1.0}]
    set yend [expr {$edge + $sign * 3.0}]
    rect metal6 [expr {$xc - 0.9}] [expr {min($ystrip, $yend)}] [expr {$xc + 0.9}] [expr {max($ystrip, $yend)}]
    rect metal5 [expr {$xc - 0.5}] [expr {$yt - 0.5}] [expr {$xc + 0.5}] [expr {$yt + 0.5}]
    via via5 $xc $yt 1.0 1.0
    via via4 $xc $yt 0.5 0.5
    rect metal4 [expr {$xc - 0.25}] [expr {$yt - 0.25}] [expr {$xc + 0.25}] [expr {$yt + 0.25}]
    # Via4 keeps 0.81 um from the MIM (MIM.i), so the bottom plate drops from a Metal5 tab.
    set xb [expr {$xc + 1.6}]
    set yb [expr {$edge + $sign * 1.3}]
    rect metal5 [expr {$xb - 0.3}] [expr {min($edge, $yb + 0.3 * $sign)}] [expr {$xb + 0.3}] [expr {max($edge, $yb + 0.3 * $sign)}]
    via via4 $xb $yb 0.3 0.3
    rect metal4 [expr {$xb - 0.33}] [expr {$yb - 0.15}] [expr {$xb + 0.33}] [expr {$yb + 0.15}]
    set bb [list [lindex $bb 0] [expr {min([lindex $bb 1], $yend)}] [lindex $bb 2] [expr {max([lindex $bb 3], $yend)}]]
    return [list $bb [list [list $top $xc $yt m4] [list $bottom $xb $yb m4]]]
}

# Four 75 um cap_cmim in a 2 x 2 block, for a 150 um plate that MIM.g does not allow in one
# piece. Their Metal5 plates overlap and a TopMetal1 square at the centre joins the top plates.
proc mim_quad {name top bottom dir x0 y0} {
    set lb [local_box cmim_75]
    set pitch 76.0
    set x [expr {$x0 - [lindex $lb 0]}]
    set y [expr {$y0 - [lindex $lb 1]}]
    foreach {i j} {0 0 1 0 0 1 1 1} {
        place cmim_75 ${name}_$i$j [expr {$x + $i * $pitch}] [expr {$y + $j * $pitch}]
    }
    set xm [expr {$x + $pitch - 0.5}]
    set ym [expr {$y + $pitch - 0.5}]
    rect metal6 [expr {$xm - 3.0}] [expr {$ym - 3.0}] [expr {$xm + 3.0}] [expr {$ym + 3.0}]
    set size [expr {$pitch + 75.0}]
    set bb [list $x0 $y0 [expr {$x + $size - [lindex $lb 0]}] [expr {$y + $size - [lindex $lb 1]}]]
    return [mim_leads $bb $x $y 75.0 $size $top $bottom $dir]
}

# Follower output (E2) on short Metal2 in the row: the follower's source strap and bulk tab
# rise to a wire at the MOS centre line, which takes the source's drain strap and drops to each
# npn13G2 base through Metal3. The MOS must share a centre line; nets of such pins start with ~.
proc follower_wire {follower source npns} {
    lassign $::geom($follower) x1 y1 w1 p1 r1 nf1
    lassign $::geom($source) x2 y2 w2 p2 r2 nf2
    set yw $y1
    set xb [expr {$x1 - $r1}]
    set xs [expr {$x1 - $nf1 * $p1 / 2.0 + $p1}]
    rect metal2 [expr {$xb - 0.13}] [expr {$y1 - $w1 / 2.0 + 0.07}] [expr {$xb + 0.13}] [expr {$yw + 0.13}]
    rect metal2 [expr {$xs - 0.13}] [expr {$y1 - $w1 / 2.0 + 0.37}] [expr {$xs + 0.13}] [expr {$yw + 0.13}]
    set xd [expr {$x2 - $nf2 * $p2 / 2.0}]
    rect metal2 [expr {$xd - 0.13}] [expr {$yw - 0.13}] [expr {$xd + 0.13}] [expr {$y2 + $w2 / 2.0 - 0.37}]
    set xend $xd
    foreach npn $npns {
        lassign $::geom($npn) xn yn
        set xp [expr {$xn + 0.65}]
        via via2 $xp $yw
        via via2 $xp [expr {$yn - 1.14}]
        rect metal3 [expr {$xp - 0.13}] [expr {$yn - 1.32}] [expr {$xp + 0.13}] [expr {$yw + 0.18}]
        set xend [expr {max($xend, $xp)}]
    }
    rect metal2 [expr {$xb - 0.13}] [expr {$yw - 0.13}] [expr {$xend + 0.16}] [expr {$yw + 0.13}]
}

# rows
# A row is filled left to right. Each device call returns its box and pins {net x y layer}.
proc row_start {dir} {
    set ::row_dir $dir
    set ::row_x 0
    set ::row_pins {}
    set ::row_boxes {}
}

proc add {proc_name args} {
    set result [$proc_name {*}$args $::row_x $::row_base]
    lassign $result bb pins
    lappend ::row_boxes $bb
    lappend ::row_pins {*}$pins
    set ::row_x [expr {[lindex $bb 2] + $::gap}]
    return $bb
}

proc at {x} {set ::row_x $x}

# Close a row: tracks in its channel, one per net, and stubs from every pin to its track.
proc row_end {} {
    set ::row_pins [lmap p $::row_pins {if {[string index [lindex $p 0] 0] eq "~"} continue; set p}]
    set low 1e9
    set high -1e9
    foreach bb $::row_boxes {
        set low [expr {min($low, [lindex $bb 1])}]
        set high [expr {max($high, [lindex $bb 3])}]
    }
    set nets [lsort -unique [lmap p $::row_pins {lindex $p 0}]]
    set count [llength $nets]
    if {$::row_dir eq "up"} {
        set first [expr {$high + 1.0}]
        set step $::track_pitch
    } else {
        set first [expr {$low - 1.0}]
        set step [expr {-$::track_pitch}]
    }
    set index 0
    foreach net $nets {
        set yt [expr {$first + $index * $step}]
        incr index
        set xs [lmap p $::row_pins {if {[lindex $p 0] eq $net} {lindex $p 1} else continue}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        dict lappend ::tracks $net [list $yt $x1 $x2]
    }
    foreach p $::row_pins {
        lassign $p net x y layer
        set yt [lindex [lindex [dict get $::tracks $net] end] 0]
        if {$layer eq "m2"} {
            via via2 $x $y
        } else {
            via via3 $x $y
        }
        via via3 $x $yt
        if {$yt > $y} {
            rect metal3 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$yt + 0.18}]
        } else {
            rect metal3 [expr {$x - 0.13}] [expr {$yt - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
    }
    set last [expr {$first + ($count - 1) * $step}]
    set ::row_base [expr {max($high, $first, $last) + 1.5}]
}

# Spines: every net with tracks in more than one channel, and every port, gets a vertical
# Metal5 line near its pins at an x of its own. No spine crosses a MIM row, because those
# rows lie at the bottom and the top with their channels inside.
proc spine_free {x y1 y2} {
    foreach s $::spines {
        lassign $s sx sy1 sy2
        if {abs($sx - $x) < $::spine_pitch && $sy1 < $y2 + 1.0 && $sy2 > $y1 - 1.0} {return 0}
    }
    return 1
}

proc spines {} {
    dict for {net list} $::tracks {
        if {[llength $list] < 2 && $net ni $::ports} continue
        set ys [lmap t $list {lindex $t 0}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set sum 0
        foreach t $list {set sum [expr {$sum + ([lindex $t 1] + [lindex $t 2]) / 2.0}]}
        set centre [expr {round($sum / [llength $list] / $::spine_pitch) * $::spine_pitch}]
        for {set k 0} {1} {incr k} {
            set x [expr {$centre + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * $::spine_pitch}]
            if {[spine_free $x $y1 $y2]} break
        }
        lappend ::spines [list $x $y1 $y2]
        foreach t $list {
            lassign $t yt x1 x2
            rect metal4 [expr {min($x1, $x - 0.36)}] [expr {$yt - 0.15}] [expr {max($x2, $x + 0.36)}] [expr {$yt + 0.15}]
            via via4 $x $yt
        }
        rect metal5 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
        dict set ::spine_of $net [list $x $y1 $y2]
    }
    # tracks of nets on one channel only
    dict for {net list} $::tracks {
        if {[dict exists $::spine_of $net]} continue
        foreach t $list {
            lassign $t yt x1 x2
            if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
            rect metal4 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
        }
    }
}

proc paint_vias {} {
    foreach v $::vias {
        lassign $v type x1 y1 x2 y2
        rect $type $x1 $y1 $x2 $y2
    }
}

# port labels on the spine of each port net
proc label_ports {} {
    foreach net $::ports {
        lassign [dict get $::spine_of $net] x y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        box [g [expr {$x - 0.2}]] [g [expr {$y - 0.2}]] [g [expr {$x + 0.2}]] [g [expr {$y + 0.2}]]
        label $net c metal5
        port make
    }
}

# C_B and C_L: 33 and 10 units of 7.23 um in a 7 x 7 common-centroid block, with a ring
# of dummies whose plates are both on VSS and six more inside, in point-symmetric pairs, where
# units were taken out to make room for the wiring's own load on B and L. Each gap between unit rows carries one TopMetal2
# bus, B and L in turn, so the two nodes never run side by side; a unit reaches the bus of its
# node in the gap above or below its row. Metal4 buses take the bottom plates (NCB, NCL, VSS)
# in every gap, and collectors on the left bring all five to pins under the array.
set cap_l_places {{3 2} {-3 -2} {3 -2} {-3 2} {1 3} {-1 -3} {-1 3} {1 -3} {2 0} {-2 0}}
set cap_dummy_places {{3 3} {-3 -3} {3 -3} {-3 3} {0 3} {0 -3}}

proc cap_array {name x0 y0} {
    set pitch_x 10.0
    set pitch_y 14.5
    set ox [expr {$x0 + 13.5}]
    set oy [expr {$y0 + 8.0}]
    set top_depth 5.0
    set bottom_buses {NCL 2.0 NCB 3.0 VSS 4.0}
    set top_x {L -10.0 B -4.0}
    set bottom_x {NCL -1.6 NCB -2.6 VSS -12.6}
    set right [expr {$ox + 8 * $pitch_x + 7.83}]
    set count [dict create B 0 L 0]
    set reach [dict create]
    for {set j 0} {$j < 9} {incr j} {
        set yb [expr {$oy + $j * $pitch_y}]
        foreach {net depth} $bottom_buses {
            set yc [expr {$yb - $depth}]
            rect metal4 [expr {$ox + [dict get $bottom_x $net] - 0.3}] [expr {$yc - 0.2}] $right [expr {$yc + 0.2}]
            via via4 [expr {$ox + [dict get $bottom_x $net]}] $yc 0.3 0.3
        }
        for {set i 0} {$i < 9} {incr i} {
            set x [expr {$ox + $i * $pitch_x}]
            place cmim_7p23 ${name}_${i}_$j $x $yb
            set xt [expr {$x + 3.615}]
            set place [list [expr {$i - 4}] [expr {$j - 4}]]
            if {$i == 0 || $j == 0 || $i == 8 || $j == 8 || [lsearch -exact $::cap_dummy_places $place] >= 0} {
                rect metal6 [expr {$xt - 1.0}] [expr {$yb - 2.2}] [expr {$xt + 1.0}] [expr {$yb + 1.0}]
                rect metal5 [expr {$x + 2.6}] [expr {$yb - 4.3}] [expr {$x + 6.6}] [expr {$yb - 0.5}]
                via via5 $xt [expr {$yb - 1.5}] 1.0 1.0
                via via4 [expr {$x + 6.2}] [expr {$yb - 4.0}] 0.3 0.3
                continue
            }
            set kind [expr {[lsearch -exact $::cap_l_places $place] >= 0 ? "L" : "B"}]
            dict incr count $kind
            # gap j holds B when j is even
            if {($j % 2 == 0) == ($kind eq "B")} {
                set gap $j
                set y1 [expr {$yb - $top_depth - 0.95}]
                set y2 [expr {$yb + 1.0}]
            } else {
                set gap [expr {$j + 1}]
                set y1 [expr {$yb + 6.0}]
                set y2 [expr {$yb + $pitch_y - $top_depth + 0.95}]
            }
            rect metal6 [expr {$xt - 1.0}] $y1 [expr {$xt + 1.0}] $y2
            via via6 $xt [expr {$oy + $gap * $pitch_y - $top_depth}] 1.9 1.9
            dict set reach $gap [expr {max([expr {[dict exists $reach $gap] ? [dict get $reach $gap] : 0}], $xt + 1.0)}]
            set depth [dict get $bottom_buses NC$kind]
            rect metal5 [expr {$x + 5.8}] [expr {$yb - $depth - 0.3}] [expr {$x + 6.6}] [expr {$yb - 0.5}]
            via via4 [expr {$x + 6.2}] [expr {$yb - $depth}] 0.3 0.3
        }
    }
    if {[dict get $count B] != 33 || [dict get $count L] != 10} {error "cap array holds $count"}

    # top plate buses, only as long as their units need
    dict for {gap xr} $reach {
        set net [expr {$gap % 2 == 0 ? "B" : "L"}]
        set xc [expr {$ox + [dict get $top_x $net]}]
        set yc [expr {$oy + $gap * $pitch_y - $top_depth}]
        rect metal7 [expr {$xc - 1.5}] [expr {$yc - 1.0}] $xr [expr {$yc + 1.0}]
        via via6 $xc $yc 1.9 1.9
    }

    # collectors and pins
    set ypin [expr {$oy - 7.0}]
    set ytop [expr {$oy + 8 * $pitch_y - $top_depth + 1.0}]
    set pins {}
    foreach {net dx} $top_x {
        set x [expr {$ox + $dx}]
        rect metal6 [expr {$x - 1.0}] [expr {$ypin - 1.0}] [expr {$x + 1.0}] $ytop
        rect metal5 [expr {$x - 0.5}] [expr {$ypin - 0.5}] [expr {$x + 0.5}] [expr {$ypin + 0.5}]
        via via5 $x $ypin 1.0 1.0
        via via4 $x $ypin 0.5 0.5
        rect metal4 [expr {$x - 0.25}] [expr {$ypin - 0.25}] [expr {$x + 0.25}] [expr {$ypin + 0.25}]
        lappend pins [list $net $x $ypin m4]
    }
    set ytop [expr {$oy + 8 * $pitch_y - 1.5}]
    foreach {net dx} $bottom_x {
        set x [expr {$ox + $dx}]
        rect metal5 [expr {$x - 0.3}] [expr {$ypin - 0.3}] [expr {$x + 0.3}] $ytop
        via via4 $x $ypin 0.3 0.3
        rect metal4 [expr {$x - 0.33}] [expr {$ypin - 0.15}] [expr {$x + 0.33}] [expr {$ypin + 0.15}]
        lappend pins [list $net $x $ypin m4]
    }
    return [list [list $x0 [expr {$ypin - 1.0}] $right [expr {$oy + 8 * $pitch_y + 7.83}]] $pins]
}

set spine_of [dict create]

# unit conveyor alone, the first cell drawn and checked
proc draw_polagil_conv_int {} {
    set ::ports {Y X Z PB VDD VSS}
    set ::row_base 0
    row_start up
    add mos m2 sg13_hv_pmos 8 0.45 4 VSS Y E2 E2
    add mos mp2 sg13_hv_pmos 8 1 4 E2 PB VDD VDD
    add npn q3 1 Z E2 X
    add tap t1 VSS
    row_end
    spines
}

# slice bias: diode, PMOS line and enable, as in polagil_slice_bias; its resistors and
# capacitor go in the rows of their kind
proc slice_bias_mos {tag nb en} {
    add mos ${tag}_md sg13_hv_nmos 8 1 1 $nb $nb VSS VSS
    add mos ${tag}_mn sg13_hv_nmos 8 1 1 ${tag}_PD $nb VSS VSS
    add mos ${tag}_mp sg13_hv_pmos 8 1 1 ${tag}_PD ${tag}_PD VDD VDD
    add mos ${tag}_mi sg13_hv_nmos 2 0.45 1 ${tag}_ENB $en VSS VSS
    add mos ${tag}_msh sg13_hv_nmos 4 0.45 1 $nb ${tag}_ENB VSS VSS
}

proc draw_polagil_core {} {
    set ::ports {B L OUT VCM1 VCMH VGL IB_I1 IB_S0 IB_S1 IB_S2 IB_S3 IB_Q0 IB_Q1 IB_Q2 IB_Q3
        EN0 EN1 EN2 VDD VSS}
    # slice biases: tag, reference, enable, PB line
    set biases {
        sb0 IB_S0 VDD PB0 sb1 IB_S1 EN0 PB1 sb2 IB_S2 EN1 PB2 sb3 IB_S3 EN2 PB3
        qb0 IB_Q0 VDD QPB0 qb1 IB_Q1 EN0 QPB1 qb2 IB_Q2 EN1 QPB2 qb3 IB_Q3 EN2 QPB3
    }
    set ::row_base 0

    # bottom MIM row: the Q conveyor's X capacitor and its slices' filters
    row_start up
    for {set k 1} {$k <= 4} {incr k} {
        add mim xcx$k 57.5 XQ VCM1 up
    }
    foreach {tag nb en pb} [lrange $biases 16 end] {
        add mim ${tag}_cf 40 VDD $pb up
    }
    row_end

    # long resistors, turned along x: enable pull-ups and bias filters
    foreach {tag nb en pb} $biases {
        row_start up
        add res ${tag}_ru rhigh_w0p5_l200 1 200 VDD ${tag}_ENB
        add res ${tag}_rf rppd_w0p5_l78 1 78 ${tag}_PD $pb
        row_end
    }
    row_start up
    add res i1_rf rppd_w0p5_l78 1 78 I1_PD I1_PB
    add res i1_rs rppd_w0p5_l5p5 1 5.5 I1_D2 I1_D3
    add res rb rsil_w2_l11p4 1 11.4 NCB VCM1
    add res rl rppd_w4p19_l1p1 0 1.1 NCL VCMH
    add tap rt VSS
    row_end

    # slice bias MOS
    row_start up
    foreach {tag nb en pb} $biases {
        slice_bias_mos $tag $nb $en
    }
    row_end

    # Unit conveyors of INT2 and the feedback slices, one column each. Slice k's weighted
    # units sit in pairs about its unity unit, so Z1 and ZW share a centroid; INT2 sits between.
    set columns {1W 2W 2W 3W 3W 3W 1U 3U 2U 3W 3W 3W 1W 0U 2W 2W}
    set pitch 27.0
    row_start up
    set column 0
    foreach unit $columns {
        set slice [string index $unit 0]
        at [expr {$column * $pitch}]
        add mos u${column}_m2 sg13_hv_pmos 8 0.45 4 VSS L ~E2 ~E2
        add mos u${column}_mp2 sg13_hv_pmos 8 1 4 ~E2 PB$slice VDD VDD
        add npn u${column}_q3 1 B ~E2 VCMH
        follower_wire u${column}_m2 u${column}_mp2 u${column}_q3
        incr column
    }
    at [expr {$column * $pitch}]
    add npn qcl 1 L L VCMH
    add tap ut VSS
    row_end
    row_start up
    set column 0
    foreach unit $columns {
        at [expr {$column * $pitch}]
        add mos u${column}_mb sg13_hv_pmos 8 1 2 B PB[string index $unit 0] VDD VDD
        incr column
    }
    row_end

    # INT1 and the Q slices' MOS
    row_start up
    add mos i1_md sg13_hv_nmos 8 1 1 IB_I1 IB_I1 VSS VSS
    add mos i1_mn sg13_hv_nmos 8 1 1 I1_PD IB_I1 VSS VSS
    add mos i1_mp sg13_hv_pmos 8 1 1 I1_PD I1_PD VDD VDD
    add mos i1_m2 sg13_hv_pmos 8 0.45 12 VSS B ~E2 ~E2
    add mos i1_mp2 sg13_hv_pmos 8 1 6 ~E2 I1_PB VDD VDD
    add npn i1_q3 2 I1_D ~E2 VCM1
    add tap i1_t VSS
    follower_wire i1_m2 i1_mp2 i1_q3
    add mos i1_msd sg13_hv_pmos 8 1 12 I1_D I1_PB VDD VDD
    add mos i1_msl sg13_hv_pmos 8 1 8 I1_LS I1_PB VDD VDD
    add mos i1_mcl sg13_hv_pmos 8 0.45 4 L VGL I1_LS I1_LS
    row_end
    # Q slices, with the devices on B together so that its track stays short
    row_start up
    for {set k 0} {$k < 4} {incr k} {
        add mos q${k}_m2 sg13_hv_pmos 8 0.45 8 VSS B ~E2 ~E2
        add mos q${k}_mp2 sg13_hv_pmos 8 1 4 ~E2 QPB$k VDD VDD
        add npn q${k}_q3 1 Q${k}_ND ~E2 XQ
        add npn q${k}_q3b 1 Q${k}_NO ~E2 XQ
        add tap q${k}_t VSS
        follower_wire q${k}_m2 q${k}_mp2 [list q${k}_q3 q${k}_q3b]
        add mos q${k}_fds sg13_hv_pmos 8 1 2 Q${k}_ND QPB$k VDD VDD
    }
    for {set k 0} {$k < 4} {incr k} {
        add mos q${k}_fdc sg13_lv_pmos 2 0.13 2 B VCM1 Q${k}_ND Q${k}_ND
        add mos q${k}_mk sg13_hv_nmos 8 1 1 B IB_Q$k VSS VSS
    }
    for {set k 0} {$k < 4} {incr k} {
        add mos q${k}_ms sg13_hv_nmos 8 1 2 XQ IB_Q$k VSS VSS
        add mos q${k}_fos sg13_hv_pmos 8 1 2 Q${k}_NO QPB$k VDD VDD
        add mos q${k}_foc sg13_hv_pmos 4 0.45 2 OUT VCM1 Q${k}_NO Q${k}_NO
    }
    row_end

    # INT1's diode stack and mirror
    row_start up
    add npn i1_qd1 2 I1_D I1_D I1_D2
    add npn i1_qd2 2 I1_D3 I1_D3 VSS
    add npn i1_qm 2 L I1_D3 VSS
    add tap it VSS
    row_end

    # top MIM row, pins down: C_B and C_L, INT1's filter and stack bypass, the other filters
    set ::row_base [expr {$::row_base + 24.0}]
    row_start down
    add cap_array cb
    add mim i1_cf 50 VDD I1_PB down
    add mim i1_cs 30 I1_D2 I1_D3 down
    foreach {tag nb en pb} [lrange $biases 0 15] {
        add mim ${tag}_cf 40 VDD $pb down
    }
    row_end

    spines
}

# bias: PTAT and I_Q mirrors, the VCM1 and VCMH followers with their hold capacitors, and the
# input reference divider
proc draw_polagil_bias {} {
    set ::ports {IPTAT IQ VCM1 VCMH VGL VREF_IN IB_IN IB_OUT IB_I1 IB_S0 IB_S1 IB_S2 IB_S3
        IB_Q0 IB_Q1 IB_Q2 IB_Q3 VDD VSS}
    set ::row_base 0

    # bottom MIM row: VCM1 hold and the PTAT mirror filter
    row_start up
    foreach tag {a b c} {
        add mim_quad cv1$tag VCM1 VSS up
    }
    add mim cpm 20 VDD PM up
    row_end

    # resistors and the VCM1 string's npn
    row_start up
    add res rr1 rppd_w0p5_l6 1 6 G1 K1
    add res rrh rppd_w0p5_l27 1 27 VGL VSS
    add res rt rppd_w1_l47 1 47 VDD VREF_IN
    add res rb rppd_w1_l33 1 33 VREF_IN VSS
    add npn qr1 1 K1 K1 VSS
    add tap t1 VSS
    row_end

    # NMOS masters
    row_start up
    add mos mnp sg13_hv_nmos 10 4 2 IPTAT IPTAT VSS VSS
    add mos mnm sg13_hv_nmos 10 4 2 PM IPTAT VSS VSS
    add mos mnq sg13_hv_nmos 4 4 1 IQ IQ VSS VSS
    add mos mnqm sg13_hv_nmos 4.4 4 1 QM IQ VSS VSS
    row_end

    # PTAT mirror
    row_start up
    add mos mpm sg13_hv_pmos 10 2 2 PM PM VDD VDD
    add mos min sg13_hv_pmos 10 2 2 IB_IN PM VDD VDD
    add mos mout sg13_hv_pmos 10 2 2 IB_OUT PM VDD VDD
    add mos mi1 sg13_hv_pmos 10 2 1 IB_I1 PM VDD VDD
    # the feedback slices' references at 0.92 of slice 0's (cells/polagil_bias.spice)
    add mos ms0 sg13_hv_pmos 10 2 1 IB_S0 PM VDD VDD
    for {set k 1} {$k < 4} {incr k} {
        add mos ms$k sg13_hv_pmos 9.2 2 1 IB_S$k PM VDD VDD
    }
    add mos mr1 sg13_hv_pmos 10 2 1 R1 PM VDD VDD
    add mos mrh sg13_hv_pmos 10 2 1 RH PM VDD VDD
    add mos mu1 sg13_hv_pmos 10 2 2 VCM1 PM VDD VDD
    add mos muh sg13_hv_pmos 10 2 2 VCMH PM VDD VDD
    row_end

    # I_Q mirror and the two string diodes
    row_start up
    add mos mpqm sg13_hv_pmos 4 2 1 QM QM VDD VDD
    for {set k 0} {$k < 4} {incr k} {
        add mos mq$k sg13_hv_pmos 8 2 1 IB_Q$k QM VDD VDD
    }
    add mos mpd1 sg13_hv_pmos 10 0.45 4 G1 G1 R1 R1
    add mos mpdh sg13_hv_pmos 10 0.45 8 VGL VGL RH RH
    row_end

    # rail followers
    row_start up
    add mos mk1 sg13_hv_pmos 10 0.45 32 VSS G1 VCM1 VCM1
    add mos mkh sg13_hv_pmos 10 0.45 64 VSS VGL VCMH VCMH
    row_end

    # top MIM row, pins down: VCMH hold and the I_Q mirror filter
    set ::row_base [expr {$::row_base + 10.0}]
    row_start down
    foreach tag {a b c} {
        add mim_quad cvh$tag VCMH VSS down
    }
    add mim cqm 20 VDD QM down
    row_end

    spines
}

draw_$top
paint_vias
label_ports
select top cell
gds write build/layout/$top.gds
quit -noprompt
