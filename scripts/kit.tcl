# Kit location and ngspice start-up file shared by the project's scripts

namespace eval kit {}

proc kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {return $::env(PDK_ROOT)}
    return /opt/pdk
}

# Writes FOLDER/.spiceinit: one thread, the kit's OSDI models and any EXTRA lines.
proc kit::spiceinit {folder {extra {}}} {
    set osdi [lsort [glob -nocomplain -directory [file join [pdk_root] ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {error "no OSDI models under [pdk_root]: set PDK_ROOT to the kit's installation"}
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach line $extra {puts $channel $line}
    foreach file $osdi {puts $channel "osdi '$file'"}
    close $channel
}

proc kit::read_file {file} {
    if {![file readable $file]} {error "cannot read $file"}
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}
