# Stress machinery: lister, deck writer, maximum finder, one kit run

package require tcltest 2.5
namespace import -force ::tcltest::*

source scripts/stress.tcl

set cases tests/cases
set scratch [file normalize build/tests/stress]
file delete -force $scratch
file mkdir $scratch

proc listed {file} {
    stress::list_devices [kit::read_file $file] xdut $file
}

proc summary {devices} {
    lmap device $devices {list [dict get $device kind] [dict get $device path]}
}

# Lister

test lister-count {hierarchical netlist gives every npn13G2 and sg13_lv device} -body {
    set counts [dict create npn 0 lv 0]
    foreach device [listed $cases/hier.sp] {dict incr counts [dict get $device kind]}
    set counts
} -result {npn 2 lv 3}

test lister-paths {paths follow the hierarchy in ngspice's form} -body {
    summary [listed $cases/hier.sp]
} -result {{npn xdut.x1.xq1} {lv xdut.x1.xm1} {npn xdut.x2.xq1} {lv xdut.x2.xm1} {lv xdut.xm3}}

test lister-nodes {ports map to the parent's nets, inner nets take the path} -body {
    set devices [listed $cases/hier.sp]
    list [dict get [lindex $devices 0] nodes] [dict get [lindex $devices 4] nodes]
} -result {{c outp b inp e xdut.x1.tail} {d outp g outn s vdd b vdd}}

test lister-no-lv {a netlist with no sg13_lv device fails} -body {
    listed $cases/no_lv.sp
} -returnCodes error -match glob -result {*no sg13_lv_nmos or sg13_lv_pmos*}

test lister-garbled {an unbalanced brace fails with its line} -body {
    listed $cases/garbled.sp
} -returnCodes error -match glob -result {*garbled.sp:10: unbalanced*}

test lister-bad-line {a line of no known element fails} -body {
    listed $cases/badline.sp
} -returnCodes error -match glob -result {*badline.sp:19: cannot parse*}

test lister-unknown {an undefined subcircuit fails} -body {
    listed $cases/unknown.sp
} -returnCodes error -match glob -result {*unknown subcircuit leaf_spare*}

test lister-port-count {an instance with the wrong node count fails} -body {
    stress::list_devices "xdut a b cell\n.subckt cell p\nXM1 p p 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends" xdut
} -returnCodes error -match glob -result {*connects 2 nodes to cell, which has 1 ports*}

test lister-continuation {a continuation line with nothing before it fails} -body {
    stress::list_devices "+ w=1u\nxdut a cell" xdut
} -returnCodes error -match glob -result {*continuation line with no card*}

test lister-command {the command line exits non-zero on an empty lv list} -body {
    list [catch {exec tclsh scripts/stress.tcl list $cases/no_lv.sp} message] \
        [string match {*no sg13_lv*} $message]
} -result {1 1}

# Deck writer

set fixtureBody [stress::expand $cases/stress_fixture.sp [pwd]]
set fixtureDevices [stress::list_devices "[kit::read_file $cases/stress_cell.spice]\n$fixtureBody" xdut]

test deck-saves {the deck saves exactly the listed nodes} -body {
    stress::write_deck $scratch/deck.sp trial [list $fixtureBody] $fixtureDevices peaks.txt
    set saved {}
    foreach line [split [kit::read_file $scratch/deck.sp] \n] {
        if {[regexp {^\.save (.*)$} $line -> nodes]} {lappend saved {*}$nodes}
    }
    expr {[lsort $saved] eq [lmap node [stress::device_nodes $fixtureDevices] {format v(%s) $node}]}
} -result 1

test deck-inlines {project includes are inlined and model libraries dropped} -body {
    list [regexp {(?n)^\.subckt stress_top } $fixtureBody] [regexp {(?n)^\.lib } $fixtureBody] \
        [regexp {(?n)^\* fixture: } $fixtureBody]
} -result {1 0 1}

test deck-checks {one check per npn and six per lv device, plus the end time} -body {
    regexp {vector\((\d+)\)} [stress::control $fixtureDevices peaks.txt] -> count
    set count
} -result 8

test deck-no-tran {a fixture with no .tran fails} -body {
    stress::tran_stop "* fixture\nxdut a cell\n.op"
} -returnCodes error -match glob -result {*no .tran card*}

test deck-control {a fixture with its own .control block fails} -body {
    set file $scratch/control_fixture.sp
    set channel [open $file w]
    puts $channel "* fixture\nxdut a cell\n.tran 1n 10n\n.control\nrun\n.endc\n.end"
    close $channel
    stress::expand $file [pwd]
} -returnCodes error -match glob -result {*leave .control*}

# Maximum finder, on waveforms with a known answer

proc waveform_devices {order} {
    set devices [dict create \
        npn1 [dict create kind npn path xdut.xq1 model npn13g2 nodes {c c1 b 0 e e1}] \
        npn2 [dict create kind npn path xdut.xq2 model npn13g2 nodes {c c2 b 0 e e2}] \
        npn3 [dict create kind npn path xdut.xq3 model npn13g2 nodes {c c3 b 0 e 0}] \
        lv1 [dict create kind lv path xdut.xm1 model sg13_lv_nmos nodes {d d1 g g1 s s1 b b1}] \
        lv2 [dict create kind lv path xdut.xm2 model sg13_lv_nmos nodes {d d2 g 0 s 0 b 0}]]
    lmap name $order {dict get $devices $name}
}

# Each column of waveforms.txt drives its node through a PWL source.
proc finder_run {name order} {
    set folder $::scratch/$name
    file mkdir $folder
    set rows {}
    foreach line [split [kit::read_file $::cases/waveforms.txt] \n] {
        if {[string index $line 0] eq "#"} {
            set columns [lrange $line 2 end]
        } elseif {[llength $line]} {
            lappend rows $line
        }
    }
    set sources {}
    foreach column $columns {
        set index [expr {[lsearch $columns $column] + 1}]
        set points [join [lmap row $rows {list [lindex $row 0] [lindex $row $index]}]]
        lappend sources "V$column $column 0 PWL($points)" "R$column $column 0 1meg"
    }
    lappend sources ".tran 10p 4n"
    set devices [waveform_devices $order]
    stress::write_deck $folder/deck.sp "finder $name" [list [join $sources \n]] $devices peaks.txt
    stress::ngspice $folder deck.sp deck.log
    set worst [stress::worst $devices $folder/peaks.txt 4e-9]
    lmap kind {npn lv} {
        set entry [dict get $worst $kind]
        format "%.4f %s %s" [dict get $entry value] [dict get $entry path] [dict get $entry terminals]
    }
}

# VCE as e-c would give 0.9, twice VCE 2.6; the lv peak is negative (g below s), so a
# missing abs gives 0.85.
test finder-worst-first {largest VCE and lv voltage, worst devices listed first} -body {
    finder_run first {npn1 npn2 npn3 lv1 lv2}
} -result {{1.3000 xdut.xq1 c-e} {0.9500 xdut.xm1 g-s}}

test finder-worst-last {the same, worst devices listed last} -body {
    finder_run last {npn3 npn2 npn1 lv2 lv1}
} -result {{1.3000 xdut.xq1 c-e} {0.9500 xdut.xm1 g-s}}

proc table {name rows} {
    set file $::scratch/$name.txt
    set channel [open $file w]
    foreach value $rows {puts $channel " $value  $value "}
    close $channel
    return $file
}

set twoDevices [waveform_devices {npn3 lv2}]

test finder-missing {a missing table fails} -body {
    stress::worst $twoDevices $scratch/absent.txt 4e-9
} -returnCodes error -match glob -result {*no peak table*}

test finder-truncated {a table short of rows fails} -body {
    stress::worst $twoDevices [table truncated {0.6 0.7 0 0 0.7 0}] 4e-9
} -returnCodes error -match glob -result {*6 rows where 8 were expected*}

test finder-uncomputed {a row left at its initial value fails} -body {
    stress::worst $twoDevices [table uncomputed {0.6 0.7 0 0 -1e30 0 0 4e-9}] 4e-9
} -returnCodes error -match glob -result {*row 5 was never computed*}

test finder-short-run {a transient that stopped early fails} -body {
    stress::worst $twoDevices [table short {0.6 0.7 0 0 0.7 0 0 2e-9}] 4e-9
} -returnCodes error -match glob -result {*reached 2e-9 s of 4e-9 s*}

test finder-nan {a value that is not a number fails} -body {
    stress::worst $twoDevices [table nan {0.6 nan 0 0 0.7 0 0 4e-9}] 4e-9
} -returnCodes error -match glob -result {*not a number in row 2*}

# One run with the kit's models, through the command entry

set header $scratch/header.spice
set channel [open $header w]
set models [file join [kit::pdk_root] ihp-sg13g2 libs.tech ngspice models]
puts $channel "* tt"
foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
        cornerCAP.lib cap_typ cornerHBT.lib hbt_typ} {
    puts $channel ".lib [file join $models $library] $section"
}
puts $channel ".temp 27\n.param vdd=3.3\n.param vdd_dig=1.2"
close $channel

proc command_run {folder fixture} {
    exec env SIGNOFF_HEADER=$::header SIGNOFF_NETLIST=$::cases/stress_cell.spice \
        SIGNOFF_DIR=$::scratch/$folder SIGNOFF_CORNER=tt tclsh scripts/stress.tcl run $fixture 2>@1
}

# The collector is driven to 0.36 vdd and the drain to 0.9 V, both straight from sources.
test kit-run {npn13G2 and sg13_lv_nmos through ngspice with the kit} -body {
    set output [command_run kit $cases/stress_fixture.sp]
    list [regexp -line {^vce_max_v = 1\.188\d$} $output] [regexp -line {^lv_vmax_v = 0\.900\d$} $output] \
        [regexp {largest VCE at xdut\.x1\.xq1} $output]
} -result {1 1 1}

test kit-failure {a simulation that fails makes the command fail} -body {
    set fixture $scratch/broken_fixture.sp
    set channel [open $fixture w]
    puts $channel [string map {{0.36 * vdd} {0.36 * vdd_missing}} [kit::read_file $cases/stress_fixture.sp]]
    close $channel
    file copy -force $cases/stress_top.sp $scratch/stress_top.sp
    catch {command_run broken $fixture}
} -result 1
