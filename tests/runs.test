# Scripts of the design-review runs on inputs with a known answer

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# exit status and name = value figures of a script run
proc runScript {script args} {
    set status 0
    if {[catch {exec tclsh [file join $::root scripts $script] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list $status $figures $output]
}

proc near {figures want} {
    set wrong {}
    foreach {name value} $want {
        if {![dict exists $figures $name]} {
            lappend wrong "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > 1e-3*max(abs($value), 1e-3)} {
            lappend wrong "$name = [dict get $figures $name], expected $value"
        }
    }
    return $wrong
}

# Parts of a device are left out, and the core's clamp xqcl is no Q slice.
test runs-noise-known {noise split of a known plot} -body {
    lassign [runScript noise_split.tcl [file join $cases noisesplit_known.txt]] status figures
    list $status [near $figures {
        noise_total_nv 1 noise_source_nv 0.2 noise_source_pct 4 noise_conv_in_nv 0.4
        noise_conv_in_pct 16 noise_int1_nv 0.8 noise_int1_pct 64 noise_q_nv 0
        noise_core_leads_clamp_nv 0.4 noise_core_leads_clamp_pct 16
    }]
} -result {0 {}}

foreach {case message} {
    garbled {unreadable value}
    unassigned {no block for noise source}
    short {the devices add up to}
    missing {cannot read}
} {
    test runs-noise-$case "noise split fails on a $case plot" -body {
        lassign [runScript noise_split.tcl [file join $cases noisesplit_$case.txt]] status figures output
        list $status [string match "*$message*" $output]
    } -result {1 1}
}

# A level case folder holds run_log.txt, copied to run.log as a bench run leaves it.
proc levelCase {case} {
    set work [file join $::root build tests tonelevel_$case]
    file delete -force $work
    file mkdir $work
    file copy [file join $::cases tonelevel_$case tone_level.txt] $work
    file copy [file join $::cases tonelevel_$case run_log.txt] [file join $work run.log]
    return [runScript tone_level.tcl $work]
}

# half amplitude with a 1% third harmonic and a DC offset, over an AC gain of 1
test runs-level-known {tone gain, compression and HD3 of a known wave} -body {
    lassign [levelCase known] status figures
    list $status [near $figures {tone_gain_db -6.0206 compression_db 6.0206 hd3_dbc -40}]
} -result {0 {}}

foreach {case message} {garbled {unreadable line} nogain {no positive peak_gain}} {
    test runs-level-$case "tone level fails on a $case case" -body {
        lassign [levelCase $case] status figures output
        list $status [string match "*$message*" $output]
    } -result {1 1}
}

# A run tree as signoff sim leaves it, from case logs: {folder corner_at log ...}
proc runTree {bench runs} {
    set tree [file join $::root build tests runs_$bench]
    file delete -force $tree
    foreach {folder where log} $runs {
        set run [file join $tree $folder spec $bench $where]
        file mkdir $run
        file copy [file join $::cases $log] [file join $run run.log]
    }
    return $tree
}

proc section {name tree} {
    set doc [file join $tree runs.md]
    lassign [runScript runs.tcl $name $tree $doc] status
    return [list $status [readFile $doc]]
}

proc readFile {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# The growing mode sorts after tt although its folder sorts first, and the failed run's figure is
# dropped because its log holds an error.
test runs-record-kick {kick section from a run tree} -body {
    set tree [runTree kick {
        fast_hot_1 fast_hot_acode_1.0 runs_kick_growing.txt
        tt_0 tt_acode_0.0 runs_kick_decaying.txt
        tt_3 tt_acode_3.0 runs_kick_failed.txt
    }]
    lassign [section kick $tree] status text
    list $status \
        [regexp {\| tt \| 0 \| -133 \| 203.7 \| 4.84 \| 13 \| decays \|\n\| tt \| 3 \| no value[^\n]*\n\| fast_hot \| 1 \| 250 \| 450.0 \| -5.65 \| 10 \| grows \|} $text] \
        [regexp -- {- tt acode = 3 \([^)]*\): Error: Transient op failed} $text]
} -result {1 1 1}

test runs-record-rewrite {a section written twice stands once} -body {
    set tree [runTree kick {tt_0 tt_acode_0.0 runs_kick_decaying.txt}]
    section kick $tree
    lassign [section kick $tree] status text
    list $status [regexp -all {<!-- run kick -->} $text] [regexp -all {## Kick} $text]
} -result {0 1 1}

# smallest and largest of the enabled units whatever their order; a missing unit gives no span
test runs-record-units {feedback unit span of the core DC section} -body {
    set tree [runTree core_dc {
        tt_1 tt_acode_1.0 runs_core_dc_units.txt
        tt_2 tt_acode_2.0 runs_core_dc_units.txt
    }]
    lassign [section core_dc $tree] status text
    list $status [regexp {\| tt \| 1 \| 50 \| 40 to 50 \|} $text] [regexp {\| tt \| 2 \| 50 \| no value \|} $text]
} -result {0 1 1}

# Conditions come from the corner unless the run's folder names them, and the rows sort by process,
# passives, temperature and supply whatever the folders' order.
test runs-record-crossings {crossings section from a run tree} -body {
    set tree [runTree powerup {
        corners tt_acode_3.0 runs_powerup_settled.txt
        hot slow_cold_acode_3.0_temp_85.0_vdd_3.6_vdd_dig_1.2 runs_powerup_nopeak.txt
        passives ss_bcs_acode_1.0 runs_powerup_settled.txt
        cold tt_acode_3.0_temp_-40.0_vdd_3.0_vdd_dig_1.08 runs_powerup_oscillating.txt
    }]
    lassign [section crossings $tree] status text
    list $status \
        [regexp {\| tt \| typical \| -40 \| 3.0 \| 3 \| 545 \| 787.1 \| 6.21 \| 5.78 \|\n\| tt \| typical \| 27 \| 3.3 \| 3 \| 0.00194 \| 876.4 \| 5.62 \| 5.75 \|\n\| ss \| wcs \| 85 \| 3.6 \| 3 \| no value \| no value \| no value \| no value \|\n\| ss \| bcs \| -40 \| 3.0 \| 1 \|} $text] \
        [regexp -- {- slow_cold acode = 3 temp = 85 vdd = 3.6 vdd_dig = 1.2 \([^)]*\): peak: no peak inside the sweep} $text]
} -result {1 1 1}

test runs-record-empty {no run of the bench fails} -body {
    set tree [runTree kick {tt_0 tt_acode_0.0 runs_kick_decaying.txt}]
    lassign [runScript runs.tcl noise $tree [file join $tree runs.md]] status figures output
    list $status [string match "*no run of noise_split*" $output]
} -result {1 1}
