# Tone gain against the AC gain, and the third harmonic, from a level bench's transient
# usage: tclsh scripts/tone_level.tcl [FOLDER]   (default $SIGNOFF_DIR): reads run.log and tone_level.txt

source [file join [file dirname [file normalize [info script]]] kit.tcl]

proc fail {message} {
    puts stderr "tone_level: $message"
    exit 1
}

# amplitude of the component at FREQUENCY over whole periods
proc bin {times values frequency} {
    set cosine 0.0
    set sine 0.0
    set start [lindex $times 0]
    foreach time $times value $values {
        set phase [expr {2*acos(-1)*$frequency*($time - $start)}]
        set cosine [expr {$cosine + $value*cos($phase)}]
        set sine [expr {$sine + $value*sin($phase)}]
    }
    set count [llength $values]
    return [expr {2*hypot($cosine, $sine)/$count}]
}

set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
if {[catch {kit::read_file [file join $folder run.log]} log]} {fail $log}
foreach name {peak_f0_hz peak_gain} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value] || $value <= 0} {
        fail "run.log has no positive $name"
    }
    set $name $value
}

if {[catch {kit::read_file [file join $folder tone_level.txt]} data]} {fail $data}
set times {}
set outputs {}
set sources {}
foreach line [lrange [split [string trim $data] \n] 1 end] {
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] ||
        ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
        fail "unreadable line in tone_level.txt: $line"
    }
    lassign $line time output source
    lappend times $time
    lappend outputs $output
    lappend sources $source
}
if {[llength $times] < 100} {fail "tone_level.txt holds [llength $times] points"}

# the last whole periods of f0 on the grid
set spacing [expr {([lindex $times end] - [lindex $times 0])/([llength $times] - 1)}]
set periods [expr {int(([lindex $times end] - [lindex $times 0] + $spacing)*$peak_f0_hz + 1e-6)}]
if {$periods < 5} {fail "the transient holds $periods periods of f0"}
set count [expr {round($periods/($peak_f0_hz*$spacing))}]
set times [lrange $times end-[expr {$count - 1}] end]
set outputs [lrange $outputs end-[expr {$count - 1}] end]
set sources [lrange $sources end-[expr {$count - 1}] end]

set tone [bin $times $outputs $peak_f0_hz]
set third [bin $times $outputs [expr {3*$peak_f0_hz}]]
set emf [bin $times $sources $peak_f0_hz]
if {$emf <= 0 || $tone <= 0} {fail "no tone in the transient"}
puts "tone_gain_db = [format %.4g [expr {20*log10($tone/$emf)}]]"
puts "compression_db = [format %.4g [expr {20*log10($peak_gain*$emf/$tone)}]]"
puts "hd3_dbc = [format %.4g [expr {20*log10(max($third, 1e-30)/$tone)}]]"
