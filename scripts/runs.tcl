# Writes the record of one design-review run into doc/runs.md from its run folders under build/runs
# usage: tclsh scripts/runs.tcl SECTION [RUNS_FOLDER [DOC]]

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval runs {
    variable missed 0
}

proc runs::fail {message} {
    puts stderr "runs: $message"
    exit 1
}

# Every run folder of BENCH below FOLDER, as dicts of corner, at (parameter list), time, figures
# and failure. A run whose log holds an error gives no figures. A run folder is named CORNER or CORNER_NAME_VALUE..., as signoff sim writes them.
proc runs::collect {folder bench} {
    set result {}
    set logs [concat [glob -nocomplain -directory $folder -join spec $bench * run.log] \
        [glob -nocomplain -directory $folder -join * spec $bench * run.log]]
    foreach log [lsort $logs] {
        set where [file tail [file dirname $log]]
        if {![regexp {^(tt|slow_cold|fast_hot|ss_bcs|ff_wcs)(?:_(.*))?$} $where -> corner rest]} {
            fail "unexpected run folder $where"
        }
        set at [dict create]
        foreach {-> name value} [regexp -all -inline {([a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*)_(-?[0-9.]+)} $rest] {
            dict set at $name [format %g $value]
        }
        set figures [dict create]
        set failure ""
        foreach file [list $log [file join [file dirname $log] post.log]] {
            if {![file exists $file]} continue
            foreach line [split [kit::read_file $file] \n] {
                if {[regexp {^\s*([a-z][a-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                    dict set figures $name $value
                } elseif {$failure eq "" && ([regexp {^Error} $line] || [regexp {^[a-z_]+: [a-zA-Z]} $line])} {
                    set failure [string trim $line]
                }
            }
        }
        # Any ngspice error voids the run, as it does in signoff.
        if {[string match Error* $failure]} {set figures [dict create]}
        if {$failure eq "" && [dict size $figures] == 0} {
            set lines [lsearch -all -inline -not -regexp [split [kit::read_file $log] \n] {^\s*$|^OSDI}]
            set failure "the log stops after: [string trim [lindex $lines end]]"
        }
        set time [clock format [file mtime $log] -format {%Y-%m-%d %H:%M} -timezone :UTC]
        lappend result [dict create corner $corner at $at time $time figures $figures failure $failure]
    }
    if {[llength $result] == 0} {fail "no run of $bench under $folder"}
    return $result
}

proc runs::figure {run name {format %.3g}} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {return "no value"}
    set value [dict get $figures $name]
    if {[catch {format $format $value} text]} {return $value}
    return $text
}

proc runs::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {append text "| [join $row { | }] |\n"}
    return $text
}

proc runs::order {runs args} {
    set rank {tt 0 slow_cold 1 fast_hot 2 ss_bcs 3 ff_wcs 4}
    set keyed {}
    foreach run $runs {
        set key [list [dict get $rank [dict get $run corner]]]
        foreach name $args {lappend key [expr {[dict exists $run at $name] ? [dict get $run at $name] : 0}]}
        lappend keyed [list $key $run]
    }
    set result {}
    foreach item [lsort -command runs::compare $keyed] {lappend result [lindex $item 1]}
    return $result
}

proc runs::compare {a b} {
    foreach x [lindex $a 0] y [lindex $b 0] {
        if {$x < $y} {return -1}
        if {$x > $y} {return 1}
    }
    return 0
}

proc runs::at {run name} {
    if {![dict exists $run at $name]} {return ""}
    return [dict get $run at $name]
}

# Runs that lack FIGURE, each with its first error line
proc runs::misses {runs figure} {
    set text ""
    foreach run $runs {
        if {[dict exists $run figures $figure]} continue
        incr ::runs::missed
        set reason [dict get $run failure]
        if {$reason eq ""} {set reason "no $figure printed"}
        set at [join [lmap {name value} [dict get $run at] {list $name = $value}]]
        append text "- [dict get $run corner] $at ([dict get $run time] UTC): $reason\n"
    }
    if {$text ne ""} {set text "\nRuns that gave no figure:\n\n$text"}
    return $text
}

proc runs::design {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {return "an uncommitted design"}
    if {![catch {exec git status --porcelain -- cells spice} changes] && $changes ne ""} {
        return "commit $commit with uncommitted changes in cells/ or spice/"
    }
    return "commit $commit"
}

proc runs::times {runs} {
    set times [lsort [lmap run $runs {dict get $run time}]]
    return "[lindex $times 0] to [lindex $times end] UTC"
}

source [file join [file dirname [file normalize [info script]]] runs_sections.tcl]

# The section between its markers is replaced, or added at the end.
proc runs::write {doc name text} {
    set begin "<!-- run $name -->"
    set end "<!-- end $name -->"
    set block "$begin\n$text$end\n"
    set old [expr {[file exists $doc] ? [kit::read_file $doc] : "# Design review runs\n\n"}]
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first >= 0 && $last > $first} {
        set new [string replace $old $first [expr {$last + [string length $end]}] [string trimright $block \n]]
    } else {
        set new "[string trimright $old \n]\n\n$block"
    }
    set channel [open $doc.part w]
    puts -nonewline $channel $new
    close $channel
    file rename -force $doc.part $doc
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/runs.tcl SECTION \[RUNS_FOLDER \[DOC\]\]"
        exit 2
    }
    lassign $argv name folder doc
    if {$folder eq ""} {set folder [file join build runs $name]}
    if {$doc eq ""} {set doc doc/runs.md}
    if {[info commands runs::section_$name] eq ""} {runs::fail "no section $name"}
    if {[catch {runs::section_$name $folder} text]} {runs::fail $::errorInfo}
    runs::write $doc $name $text
    puts -nonewline $text
    if {$runs::missed > 0} {
        puts stderr "runs: $runs::missed runs gave no figure"
        exit 1
    }
}
