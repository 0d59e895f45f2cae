# Bench measurements on circuits with a known answer (tests/cases/benchcheck_*.sp)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Run one known-answer deck in its own folder and return its name = value figures as a dict.
proc runCheck {deck} {
    set work [file join [pwd] build tests [file rootname [file tail $deck]]]
    file delete -force $work
    file mkdir $work
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    file copy -force $deck [file join $work deck.sp]
    set here [pwd]
    cd $work
    catch {exec ngspice -b deck.sp -o run.log << ""} message
    cd $here
    if {![file exists [file join $work run.log]]} {error "ngspice wrote no log: $message"}
    set log [open [file join $work run.log]]
    set text [read $log]
    close $log
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Expected figures from the deck's title line: "expect a = 1.0, b = 2.0"
proc expected {deck} {
    set handle [open $deck]
    set title [gets $handle]
    close $handle
    set result [dict create]
    if {[regexp {expect (.*)} $title -> tail]} {
        foreach {-> name value} [regexp -all -inline {([a-z_0-9]+) = ([-+0-9.]+)} $tail] {
            dict set result $name $value
        }
    }
    return $result
}

# Every expected figure within 2% or 0.25 of its unit, whichever is larger
proc agrees {deck} {
    set want [expected $deck]
    if {[dict size $want] == 0} {return "no expected figure in the title"}
    set got [runCheck $deck]
    foreach {name value} $want {
        if {![dict exists $got $name]} {return "$name not printed"}
        set read [dict get $got $name]
        set slack [expr {max(0.02*abs($value), 0.25)}]
        if {abs($read - $value) > $slack} {return "$name = $read, expected $value"}
    }
    return ok
}

foreach deck [lsort [glob -directory $cases benchcheck_*.sp]] {
    test bench-[file rootname [file tail $deck]] "known answer of [file tail $deck]" -body {
        agrees $deck
    } -result ok
}

# A deck whose measure cannot run must not print the figure
test bench-missing-peak {tuning measure on a flat response prints no f0} -body {
    set deck [file join [pwd] build tests flat.sp]
    file mkdir [file dirname $deck]
    set in [open [file join $cases benchcheck_tuning.sp]]
    set text [read $in]
    close $in
    regsub {lres rfout 0 106.1n\n} $text "" text
    regsub {cres rfout 0 [^\n]*\n} $text "" text
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    dict exists [runCheck $deck] f0_mhz
} -result 0

