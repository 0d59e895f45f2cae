# Writes one SPICE file from a top netlist, with its .include files inlined and leaf cell files appended
# usage: tclsh scripts/onefile.tcl OUTPUT TOP [LEAF ...]

source [file join [file dirname [file normalize [info script]]] kit.tcl]

# An included file is read once, relative to the file that includes it.
proc inline {file seen} {
    upvar $seen read
    set file [file normalize $file]
    if {[info exists read($file)]} {return ""}
    set read($file) 1
    set result ""
    foreach line [split [kit::read_file $file] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            append result [inline [file join [file dirname $file] $name] read]
            continue
        }
        append result $line\n
    }
    return $result
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/onefile.tcl OUTPUT TOP \[LEAF ...\]"
    exit 2
}
set files [lassign $argv output top]
array set seen {}
if {[catch {
    set text [inline $top seen]
    foreach leaf $files {append text [inline $leaf seen]}
} message]} {
    puts stderr "onefile: $message"
    exit 1
}
file mkdir [file dirname $output]
set channel [open $output.part w]
puts -nonewline $channel $text
close $channel
file rename -force $output.part $output
