# Input-referred noise at one frequency by block, from a noise plot written as an ASCII raw file
# usage: tclsh scripts/noise_split.tcl [RAWFILE]   (default: noise_devices.raw in $SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval split {
    # first match wins, so the core's named blocks come before the rest of the core
    variable groups {
        source   {rsrc}
        conv_in  {xdut.xin.*}
        int1     {xdut.xcore.xi1.*}
        int2     {xdut.xcore.xi2.* xdut.xcore.xsb0.* xdut.xcore.xmb0.*}
        feedback {xdut.xcore.xfb.*}
        q        {xdut.xcore.xq.*}
        core_leads_clamp {xdut.xcore.*}
        conv_out {xdut.xout.*}
        bias     {xdut.xbias.*}
        fixture  {rload ren0 ren1 ren2}
    }
}

proc split::fail {message} {
    puts stderr "noise_split: $message"
    exit 1
}

# names and first-point values of an ASCII raw file
proc split::read_raw {file} {
    if {[catch {kit::read_file $file} text]} {fail $text}
    set lines [split $text \n]
    set start [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {$start < 0 || $values < 0} {fail "$file is no ASCII raw file"}
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$values - 1}]] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name] || $index != [llength $names]} {
            fail "$file: unreadable variable line: $line"
        }
        lappend names $name
    }
    set numbers {}
    foreach line [lrange $lines [expr {$values + 1}] end] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $numbers] == 0} {
            if {![regexp {^0\s+(\S+)$} $line -> line]} {fail "$file: unreadable first value: $line"}
        }
        if {![string is double -strict $line]} {fail "$file: unreadable value: $line"}
        lappend numbers $line
        if {[llength $numbers] == [llength $names]} break
    }
    if {[llength $numbers] != [llength $names]} {fail "$file: [llength $names] variables but [llength $numbers] values"}
    set result [dict create]
    foreach name $names number $numbers {
        dict set result $name $number
    }
    return $result
}

# A device's total is onoise_DEVICE; its parts are onoise_DEVICE_PART, and are left out.
proc split::totals {values} {
    set result [dict create]
    foreach name [dict keys $values] {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 6} {
            if {[dict exists $values [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {$part} continue
        set device [string range $name 7 end]
        regsub {^[a-z]\.} $device {} device
        dict set result $device [dict get $values $name]
    }
    return $result
}

proc split::group_of {device} {
    variable groups
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $device]} {return $group}
        }
    }
    fail "no block for noise source $device"
}

set file [expr {[llength $argv] ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] noise_devices.raw]}]
set values [split::read_raw $file]
foreach name {inoise_spectrum onoise_spectrum} {
    if {![dict exists $values $name]} {split::fail "$file has no $name"}
}
set input [dict get $values inoise_spectrum]
set output [dict get $values onoise_spectrum]
if {$input <= 0 || $output <= 0} {split::fail "$file: the noise spectra are not positive"}
set gain [expr {$output/$input}]

set power [dict create]
foreach {group patterns} $split::groups {dict set power $group 0.0}
set sum 0.0
dict for {device density} [split::totals $values] {
    dict set power [split::group_of $device] [expr {[dict get $power [split::group_of $device]] + $density**2}]
    set sum [expr {$sum + $density**2}]
}

# The devices must add up to the output noise, else a part was taken for a device or one is missing.
if {abs(sqrt($sum)/$output - 1) > 0.01} {
    split::fail "the devices add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz against onoise_spectrum $output"
}

puts "noise_total_nv = [format %.4g [expr {1e9*$input}]]"
dict for {group part} $power {
    puts "noise_${group}_nv = [format %.4g [expr {1e9*sqrt($part)/$gain}]]"
    puts "noise_${group}_pct = [format %.4g [expr {100*$part/$sum}]]"
}
