# Project tests: every tests/*.test file, with the known misses of tests/known_misses.txt

package require tcltest 2.5

set testsFolder [file dirname [file normalize [info script]]]
cd [file dirname $testsFolder]

set knownMisses {}
set listing [open [file join $testsFolder known_misses.txt]]
foreach line [split [read $listing] \n] {
    set name [string trim [lindex [split $line #] 0]]
    if {$name ne ""} {lappend knownMisses $name}
}
close $listing

# Every test goes through this wrapper, which records its name when it fails.
rename ::tcltest::test ::tcltest::RecordedTest
set failedTests {}
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedTests $name
    }
}
namespace eval ::tcltest {namespace export test}

tcltest::configure -verbose {error}
foreach file [lsort [glob -directory $testsFolder *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed 0
foreach name $failedTests {
    if {$name in $knownMisses} {
        puts "known miss: $name"
    } else {
        incr failed
    }
}

# A known miss that passes now must come off the list.
foreach name $knownMisses {
    if {$name ni $failedTests} {
        puts "known miss $name no longer fails: remove it from tests/known_misses.txt"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
