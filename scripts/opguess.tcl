# Operating-point guesses for the whole filter: .nodeset lines from a DC supply sweep per corner and setting

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval opguess {
    variable acodes {0 1 2 3}
    variable step 0.02
    variable tolerance 1e-6
    variable script scripts/opguess.tcl

    # Copied from the testbench fixture of benches/tuning.sp, except its options line. With the
    # bench's reltol=1e-4 the sweep stalls near 0.2 V in the bias cell, and at slow_cold it stalls
    # there unless every node has a shunt (at 0.02 V with none, at 2.06 V for acode 3 with 1 Gohm).
    # The 100 Mohm shunts draw tens of nanoamperes, far below the bias currents, so the guess
    # stays close to the operating point of the benches.
    variable fixture {
* setting enables, thermometer code
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
ven0 en0_drive 0 {en0}
ren0 en0_drive en0 1k
ven1 en1_drive 0 {en1}
ren1 en1_drive en1 1k
ven2 en2_drive 0 {en2}
ren2 en2_drive en2 1k

* supply and PTAT references
vdd vdd 0 {vdd}
biptat 0 iptat i=50u*(273.15+temper)/300.15
biq 0 iq i=10u*(273.15+temper)/300.15

* 50-ohm source and load, AC-coupled
vsrc src 0 dc 0 ac 1
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

.options rshunt=1e8
}
}

proc opguess::fail {message} {
    return -code error -errorcode OPGUESS $message
}

# Corners

# Reads the [[corner]] tables of a limits file. Only the keys a corner uses are understood:
# strings, numbers and one inline table of numbers (params).
proc opguess::corners {file} {
    set corners {}
    set current {}
    set inCorner 0
    set number 0
    foreach line [split [kit::read_file $file] \n] {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {$inCorner} {lappend corners $current}
            set inCorner [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inCorner} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$file:$number: cannot read corner line: $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[regexp {^\{(.*)\}$} $value -> body]} {
            set table {}
            foreach entry [split $body ,] {
                if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$} $entry -> name item] || ![string is double -strict $item]} {
                    fail "$file:$number: cannot read table entry: $entry"
                }
                dict set table $name $item
            }
            dict set current $key $table
        } elseif {[string is double -strict $value]} {
            dict set current $key $value
        } else {
            fail "$file:$number: cannot read value: $line"
        }
    }
    if {$inCorner} {lappend corners $current}

    if {[llength $corners] == 0} {fail "$file: no \[\[corner\]\] table"}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {fail "$file: a corner has no $key"}
        }
    }
    return $corners
}

proc opguess::model_lines {corner} {
    set models [file join [kit::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
        cornerRES.lib res_[setting $corner res] cornerCAP.lib cap_[setting $corner cap] \
        cornerHBT.lib hbt_[setting $corner hbt] cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    return [join $lines \n]
}

proc opguess::setting {corner key} {
    if {[dict exists $corner $key]} {return [dict get $corner $key]}
    return typ
}

# The supply windows that pick a corner's guesses. Each corner owns the range up to the
# midpoints with its neighbours and as far again outward, so a supply outside every window
# gets no guess. Corners on one supply cannot be told apart by the deck's parameters.
proc opguess::windows {corners} {
    set supplies [lsort -real [lmap corner $corners {dict get $corner vdd}]]
    if {[llength [lsort -unique -real $supplies]] != [llength $supplies]} {
        fail "two corners share a supply, so vdd cannot select between them"
    }
    set margin 0.15
    if {[llength $supplies] > 1} {
        set margin [expr {([lindex $supplies end] - [lindex $supplies 0]) / 2.0}]
        foreach low [lrange $supplies 0 end-1] high [lrange $supplies 1 end] {
            set margin [expr {min($margin, ($high - $low) / 2.0)}]
        }
    }
    set result {}
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        set index [lsearch -exact -real $supplies $vdd]
        set low [expr {$index == 0 ? $vdd - $margin : ([lindex $supplies $index-1] + $vdd) / 2.0}]
        set high [expr {$index == [llength $supplies] - 1 ? $vdd + $margin : ($vdd + [lindex $supplies $index+1]) / 2.0}]
        dict set result [dict get $corner name] [list [format %.6g $low] [format %.6g $high]]
    }
    return $result
}

# Sweep decks

proc opguess::sweep_deck {corner acode netlists raw} {
    variable fixture
    variable step
    set vdd [dict get $corner vdd]
    set params [list ".param vdd=$vdd" ".param acode=$acode"]
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {lappend params ".param $name=$value"}
    }
    set lines [list "opguess supply sweep at [dict get $corner name], acode $acode" \
        [model_lines $corner] ".option seed=1" ".temp [dict get $corner temp]" {*}$params]
    foreach file $netlists {lappend lines ".include [file normalize $file]"}
    lappend lines $fixture ".control" "set filetype=ascii" "dc vdd 0 $vdd $step" "write $raw" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Raw files

# Reads an ngspice ascii raw file of one real plot and returns its variable names and last point.
# Every value must be a finite number and every announced point must be complete.
proc opguess::read_raw {file} {
    if {![file exists $file]} {fail "$file: no raw file (the sweep did not finish)"}
    set text [kit::read_file $file]
    set header [string first "\nValues:\n" $text]
    if {$header < 0} {fail "$file: no Values section"}

    set names {}
    set variableCount ""
    set pointCount ""
    set inVariables 0
    foreach line [split [string range $text 0 $header] \n] {
        if {$inVariables} {
            if {[string trim $line] eq ""} continue
            set fields [split [string trim $line] \t]
            if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
                fail "$file: bad variable line: $line"
            }
            lappend names [lindex $fields 1]
        } elseif {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> variableCount]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> pointCount]} {
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            if {[string trim $flags] ne "real"} {fail "$file: not a real plot (flags $flags)"}
        } elseif {[string trim $line] eq "Variables:"} {
            set inVariables 1
        }
    }
    if {$variableCount eq "" || $pointCount eq ""} {fail "$file: no variable or point count"}
    if {[llength $names] != $variableCount} {
        fail "$file: $variableCount variables announced, [llength $names] listed"
    }
    if {$pointCount == 0} {fail "$file: no points"}

    # Each point is its index followed by one value per variable
    set words [regexp -all -inline {\S+} [string range $text [expr {$header + 9}] end]]
    set width [expr {$variableCount + 1}]
    if {[llength $words] != $pointCount * $width} {
        fail "$file: truncated or padded: [llength $words] numbers for $pointCount points of $variableCount variables"
    }
    set index 0
    foreach word $words {
        if {$index % $width == 0} {
            if {$word ne [expr {$index / $width}]} {fail "$file: point [expr {$index / $width}] is numbered $word"}
        } elseif {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            set point [expr {$index / $width}]
            fail "$file: [lindex $names [expr {$index % $width - 1}]] is $word at point $point"
        }
        incr index
    }
    return [dict create names $names points $pointCount last [lrange $words end-[expr {$variableCount - 1}] end]]
}

# The last point of a supply sweep as {node value} pairs for every node of the instance,
# in ngspice's form (v(xdut.xbias.vcm)). Device-internal nodes carry a # and are left out.
proc opguess::final_nodes {file vdd {top xdut}} {
    variable tolerance
    set raw [read_raw $file]
    set last [dict get $raw last]
    set end [lindex $last 0]
    if {abs($end - $vdd) > $tolerance} {
        fail "$file: the sweep stops at [lindex [dict get $raw names] 0] = $end, not at vdd = $vdd"
    }
    set nodes {}
    foreach name [dict get $raw names] value $last {
        if {[string match "v($top.*)" $name] && ![string match *#* $name]} {
            lappend nodes [list $name $value]
        }
    }
    if {[llength $nodes] == 0} {fail "$file: no node of $top in the sweep"}
    return $nodes
}

# Include file

# Results are {corner acode nodes} triples; their order is kept.
proc opguess::include_text {corners results} {
    variable script
    set windows [windows $corners]
    set lines [list "* Generated by $script from DC supply sweeps, do not edit" \
        "* Guesses for the operating point of xdut (polagil), picked by the deck's vdd and acode." \
        "* ngspice reads the .if blocks once, when it loads the deck, so alterparam and reset keep" \
        "* the first choice. A deck whose vdd or acode falls in no block below gets no .nodeset," \
        "* and ngspice then searches the operating point from its own start (gmin and source stepping)."]
    set keyword .if
    foreach result $results {
        lassign $result name acode nodes
        if {![dict exists $windows $name]} {fail "no corner named $name"}
        if {[llength $nodes] == 0} {fail "no nodes for $name at acode $acode"}
        lassign [dict get $windows $name] low high
        lappend lines "" "$keyword (acode == $acode && vdd >= $low && vdd < $high)" "* $name, acode $acode"
        foreach node $nodes {
            lassign $node node value
            lappend lines [format ".nodeset %s=%.6g" $node $value]
        }
        set keyword .elseif
    }
    if {[llength $results] == 0} {fail "no sweep results to write"}
    lappend lines .endif
    return "[join $lines \n]\n"
}

# Sweeps

# Runs every job {folder deck} with at most $limit ngspice processes at once. Returns the
# folders whose ngspice exited non-zero.
proc opguess::run_all {jobs limit} {
    variable pending $jobs
    variable running 0
    variable failed {}
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $limit} {
            set pending [lassign $pending job]
            start {*}$job
        }
        vwait [namespace current]::running
    }
    return $failed
}

proc opguess::start {folder deck} {
    variable running
    set log [open [file join $folder sweep.log] w]
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(TMPDIR) $folder
    set here [pwd]
    cd $folder
    set pipe [open [list | ngspice -b $deck 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $pipe $log $folder]
    incr running
}

proc opguess::collect {pipe log folder} {
    variable running
    variable failed
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failed $folder
        puts $log $message
    }
    close $log
    incr running -1
}

proc opguess::main {arguments} {
    variable acodes
    set options [dict create -jobs 4 -out build/opguess/polagil.inc -limits signoff/polagil.limits.toml \
        -work build/opguess/work -cells build/cells]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            fail "usage: opguess.tcl ?-jobs N? ?-out FILE? ?-limits FILE? ?-work FOLDER? ?-cells FOLDER?"
        }
        dict set options $key $value
    }
    set limit [dict get $options -jobs]
    if {![string is integer -strict $limit] || $limit < 1 || $limit > 4} {fail "-jobs must be 1 to 4"}

    set netlists [lsort [glob -nocomplain -directory [dict get $options -cells] *.spice]]
    if {[llength $netlists] == 0} {fail "no netlist in [dict get $options -cells]: run make netlists"}
    lappend netlists spice/polagil.sp

    set corners [corners [dict get $options -limits]]
    windows $corners
    set work [file normalize [dict get $options -work]]
    set jobs {}
    set cases {}
    foreach corner $corners {
        foreach acode $acodes {
            set folder [file join $work [dict get $corner name]_acode_$acode]
            file delete -force $folder
            file mkdir $folder
            set channel [open [file join $folder sweep.sp] w]
            puts -nonewline $channel [sweep_deck $corner $acode $netlists sweep.raw]
            close $channel
            kit::spiceinit $folder {{set norefvalue}}
            lappend jobs [list $folder sweep.sp]
            lappend cases [list $corner $acode $folder]
        }
    }

    set started [clock milliseconds]
    set failed [run_all $jobs $limit]
    if {[llength $failed]} {
        fail "ngspice failed in [join $failed {, }]: see sweep.log there"
    }

    set results {}
    foreach case $cases {
        lassign $case corner acode folder
        set raw [file join $folder sweep.raw]
        if {[catch {final_nodes $raw [dict get $corner vdd]} nodes]} {
            fail "$nodes (log: [file join $folder sweep.log])"
        }
        lappend results [list [dict get $corner name] $acode $nodes]
        file delete $raw
    }

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts -nonewline $channel [include_text $corners $results]
    close $channel
    file rename -force $out.part $out
    puts [format "wrote %s: %d sweeps, %d nodes each, %.1f s" $out [llength $results] \
        [llength [lindex $results 0 2]] [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {opguess::main $argv} message]} {
        puts stderr "opguess: $message"
        exit 1
    }
}
