# Run signoff on every configuration under signoff/ and require PASS or OPEN

set configs [lsort [lmap file [glob -nocomplain signoff/*.toml] {
    if {[string match *.limits.toml $file]} continue
    set file
}]]
if {[llength $configs] == 0} {
    puts stderr "no configuration in signoff/"
    exit 1
}

set failed {}
foreach config $configs {
    puts "== signoff run $config"
    set verdict ""
    set pipe [open [list | signoff run $config 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set verdict [string trim $line]
        }
    }

    # signoff exits 0 on PARTIAL too, so the last line decides
    catch {close $pipe}
    if {![regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        lappend failed "$config: [expr {$verdict eq {} ? {no verdict} : $verdict}]"
    }
}

foreach line $failed {
    puts stderr $line
}
exit [expr {[llength $failed] > 0}]
