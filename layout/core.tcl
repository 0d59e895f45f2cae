# Polagil core layout: kit devices in rows, straight metal in the channels above or below them
units microns
drc off
snap internal
gds readonly true
gds read build/layout/kit_cells.gds

set top polagil_core
if {[info exists env(CORE_CELL)]} {set top $env(CORE_CELL)}
load $top -silent
tech unlock *

# wiring plan
# M1 and M2 stay inside a device. Every pin rises or falls on a vertical Metal3 stub to a Metal4
# track of its net in the channel; a net on several channels gets a vertical Metal5 spine.
set gap 2.0
set track_pitch 0.7
set spine_pitch 1.2
set vias {}
set rows {}
set tracks [dict create]
set spines {}
set mim_rows {}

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
        set p1 [list [expr {$x - 0.28}] [expr {$y + 0.25}]]
        set p2 [list [expr {$x + $length + 0.28}] [expr {$y + 0.25}]]
    } else {
        set p1 [list [expr {$x + 0.4}] [expr {$y + 1.38}]]
        set p2 [list [expr {$x + 1.2}] [expr {$y - 0.28}]]
    }
    m1_pin {*}$p1
    m1_pin {*}$p2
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
    set xc [expr {$x + $side / 2.0}]
    if {$dir eq "up"} {
        set edge [expr {$y + $side}]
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
    set xb [expr {$xc + 1.6}]
    set yb [expr {$edge + $sign * 0.3}]
    via via4 $xb $yb 0.3 0.3
    rect metal4 [expr {$xb - 0.33}] [expr {$yb - 0.15}] [expr {$xb + 0.33}] [expr {$yb + 0.15}]
    set bb [list [lindex $bb 0] [expr {min([lindex $bb 1], $yend)}] [lindex $bb 2] [expr {max([lindex $bb 3], $yend)}]]
    return [list $bb [list [list $top $xc $yt m4] [list $bottom $xb $yb m4]]]
}

# rows
# A row is filled left to right. Each device call returns its box and pins {net x y layer}.
proc row_start {dir {mim 0}} {
    set ::row_dir $dir
    set ::row_x 0
    set ::row_pins {}
    set ::row_boxes {}
    set ::row_mim $mim
}

proc row_y {} {return $::row_base}

proc add {proc_name args} {
    set result [$proc_name {*}$args $::row_x $::row_base]
    lassign $result bb pins
    lappend ::row_boxes $bb
    lappend ::row_pins {*}$pins
    set ::row_x [expr {[lindex $bb 2] + $::gap}]
    return $bb
}

proc skip {dx} {set ::row_x [expr {$::row_x + $dx}]}

# Close a row: tracks in its channel, one per net, and stubs from every pin to its track.
proc row_end {} {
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
    if {$::row_mim} {
        lappend ::mim_rows [list $low $high]
    }
    lappend ::rows [list $low $high [expr {min($first, $last)}] [expr {max($first, $last)}]]
    return [list $low $high $first $last]
}

# Spines: every net with tracks in more than one channel gets one Metal5 line right of
# everything, at its own x, that no Metal5 plate of a MIM row crosses.
proc spines {x_start} {
    set x $x_start
    dict for {net list} $::tracks {
        if {[llength $list] < 2 && $net ni $::ports} continue
        set ys [lmap t $list {lindex $t 0}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach t $list {
            lassign $t yt x1 x2
            rect metal4 $x1 [expr {$yt - 0.15}] [expr {$x + 0.36}] [expr {$yt + 0.15}]
            via via4 $x $yt
        }
        rect metal5 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
        dict set ::spine_of $net [list $x $y1 $y2]
        set x [expr {$x + $::spine_pitch}]
    }
    # tracks of nets on one channel only
    dict for {net list} $::tracks {
        if {[dict exists $::spine_of $net]} continue
        foreach t $list {
            lassign $t yt x1 x2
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
    lassign [row_end] low high first last
    spines [expr {$::row_x + 2}]
}

draw_$top
paint_vias
label_ports
select top cell
gds write build/layout/$top.gds
quit -noprompt
