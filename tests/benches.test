# Bench measurements on circuits with a known answer (tests/cases/*check_*.sp)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc readText {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# A case named benchcheck_BENCH_* runs benches/BENCH.sp with the filter's netlist and its
# operating-point guesses left out, and the case's lines (a stand-in polagil subcircuit, parameters)
# added before the final .end, where they override the bench's defaults as the run's header does.
# Any other case runs as written. $ROOT names the project, as in a signoff run.
proc assemble {case} {
    set text [readText $case]
    if {[regexp {^benchcheck_([a-z]+)_} [file tail $case] -> bench]} {
        set lines [split $text \n]
        set title [lindex $lines 0]
        set body [join [lrange $lines 1 end] \n]
        set deck [readText [file join $::root benches $bench.sp]]
        set deck [regsub -all -line {^\.include (spice|build)/\S+\n} $deck ""]
        set deck [regsub {^[^\n]*\n} $deck ""]
        if {![regsub {\n\.end\s*$} $deck "\n$body\n.end\n" deck]} {
            error "benches/$bench.sp does not end with .end"
        }
        set text "$title\n$deck"
    }
    return [string map [list {$ROOT} $::root] $text]
}

# Run one case in its own folder: its exit status, its name = value figures and its log
proc runCase {case} {
    set work [file join $::root build tests [file rootname [file tail $case]]]
    file delete -force $work
    file mkdir $work
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath '$::root' )"
    close $init
    set deck [open [file join $work deck.sp] w]
    puts -nonewline $deck [assemble $case]
    close $deck
    set here [pwd]
    cd $work
    set status 0
    if {[catch {exec ngspice -b deck.sp >& run.log < /dev/null} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $here
            error "ngspice did not run: $message"
        }
        set status [lindex $code 2]
    }
    cd $here
    set log [readText [file join $work run.log]]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $log]
}

# The title line says what a case must give:
#   expect NAME = VALUE [+- SLACK[%]], ...   each figure printed, within 2% unless a slack is given
#   fails with "MESSAGE"                      the run exits non-zero and a line of its log starts with MESSAGE
proc judge {case} {
    set handle [open $case]
    set title [gets $handle]
    close $handle
    set want {}
    foreach {-> name value slack percent} [regexp -all -inline \
            {([a-z_0-9]+) = ([-+0-9.]+)(?: \+- ([0-9.]+)(%?))?} [lindex [split $title \"] 0]] {
        if {$slack eq ""} {
            set slack [expr {0.02*abs($value)}]
        } elseif {$percent eq "%"} {
            set slack [expr {$slack/100.0*abs($value)}]
        }
        lappend want $name $value $slack
    }
    set failure ""
    regexp {fails with "([^\"]+)"} $title -> failure
    if {[llength $want] == 0 && $failure eq ""} {return "the title expects nothing"}

    lassign [runCase $case] status figures log
    if {$failure ne ""} {
        if {$status == 0} {return "the run passed"}
        set said 0
        foreach line [split $log \n] {
            if {[string first $failure $line] == 0} {set said 1}
        }
        if {!$said} {return "the run failed without a line starting \"$failure\""}
    } elseif {$status != 0} {
        return "the run failed (exit $status)"
    }
    foreach {name value slack} $want {
        if {![dict exists $figures $name]} {return "$name not printed"}
        set read [dict get $figures $name]
        if {abs($read - $value) > $slack} {return "$name = $read, expected $value +- $slack"}
    }
    return ok
}

foreach case [lsort [glob -directory $cases {{bench,peak,tone,fixture}check_*.sp}]] {
    set name [file rootname [file tail $case]]
    test bench-$name "known answer of $name" -body {
        judge $case
    } -result ok
}

# The benches take the shared fixture and scripts, not copies of them
test bench-shared-files {every filter bench includes the fixture, and the peak, tone and idle benches source the scripts} -body {
    set missing {}
    foreach bench {channel tuning step startup noise match power kick hop powerup} {
        set text [readText [file join $root benches $bench.sp]]
        if {![regexp -line {^\.include benches/fixture\.sp$} $text]} {lappend missing "$bench: fixture"}
        if {[regexp -line {^(rsrc|xdut|rload|vdd) } $text]} {lappend missing "$bench: own copy of the fixture"}
    }
    foreach bench {channel tuning startup noise hop powerup} {
        set text [readText [file join $root benches $bench.sp]]
        if {![regexp -line {^\s*source \$ROOT/benches/peak\.ngs$} $text]} {lappend missing "$bench: peak script"}
        if {[regexp {gain\[index\] gt} $text]} {lappend missing "$bench: own peak search"}
    }
    foreach bench {channel startup hop} {
        set text [readText [file join $root benches $bench.sp]]
        if {![regexp -line {^\s*source \$ROOT/benches/tone\.ngs$} $text]} {lappend missing "$bench: tone script"}
    }
    foreach bench {startup hop} {
        set text [readText [file join $root benches $bench.sp]]
        if {![regexp -line {^\s*source \$ROOT/benches/idle\.ngs$} $text]} {lappend missing "$bench: idle script"}
        if {[regexp {let idle_ratio} $text]} {lappend missing "$bench: own idle check"}
    }
    foreach bench {startup hop powerup} {
        set text [readText [file join $root benches $bench.sp]]
        if {![regexp -line {^\s*pre_osdi \$ROOT/build/osdi/polagil_step_bound\.osdi$} $text]} {lappend missing "$bench: step bound"}
    }
    set missing
} -result {}
