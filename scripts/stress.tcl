# Device stress: largest npn13G2 VCE and sg13_lv terminal-pair voltage over a transient

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval stress {
    variable kitSubckts {}
    variable ground {0 gnd}
    variable ignoredCards {
        .include .inc .lib .endl .param .option .options .temp .model .func .csparam .end
        .tran .ac .dc .op .noise .save .meas .measure .ic .nodeset .print .plot .probe
        .title .width .four .sens .tf .pz .disto .pss .sp
    }
    variable lvPairs {{d g} {d s} {d b} {g s} {g b} {s b}}
    variable unset -1e30
}

proc stress::fail {message} {
    return -code error -errorcode STRESS $message
}

# Netlist reading

proc stress::cards {text {source netlist}} {
    set result {}
    set inControl 0
    set number 0
    foreach line [split [string map {\r {}} $text] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue

        set lower [string tolower $trimmed]
        if {[regexp {^\.control\M} $lower]} {
            set inControl 1
            continue
        }
        if {$inControl} {
            if {[regexp {^\.endc\M} $lower]} {set inControl 0}
            continue
        }

        regsub {;.*$} $trimmed {} trimmed
        regsub {\s\$(\s.*)?$} $trimmed {} trimmed
        set trimmed [string trim $trimmed]

        if {[string index $trimmed 0] eq "+"} {
            if {[llength $result] == 0} {
                fail "$source:$number: continuation line with no card before it: $line"
            }
            lset result end 1 "[lindex $result end 1] [string range $trimmed 1 end]"
            continue
        }
        if {$trimmed ne ""} {
            lappend result [list "$source:$number" $trimmed]
        }
    }
    if {$inControl} {
        fail "$source: .control block without .endc"
    }
    return $result
}

proc stress::tokens {where card} {
    set text [regsub -all {\s*=\s*} $card =]
    set result {}
    set current ""
    set depth 0
    set quote 0
    foreach char [split $text ""] {
        if {$char eq "'"} {
            set quote [expr {!$quote}]
        } elseif {!$quote && $char eq "\{"} {
            incr depth
        } elseif {!$quote && $char eq "\}"} {
            if {[incr depth -1] < 0} {fail "$where: unbalanced braces: $card"}
        } elseif {!$quote && $depth == 0 && [string is space $char]} {
            if {$current ne ""} {lappend result $current}
            set current ""
            continue
        }
        append current $char
    }
    if {$depth != 0 || $quote} {
        fail "$where: unbalanced braces or quotes: $card"
    }
    if {$current ne ""} {lappend result $current}
    return $result
}

proc stress::instance {where words} {
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
        lappend positional $word
    }
    if {[llength $positional] < 2} {
        fail "$where: subcircuit instance without nodes or subcircuit name: [join $words]"
    }
    return [list [string tolower [lindex $words 0]] \
        [lmap node [lrange $positional 0 end-1] {string tolower $node}] \
        [string tolower [lindex $positional end]]]
}

# Returns a dict: subckts (name -> ports, instances), top (instances), globals
proc stress::parse {text {source netlist}} {
    variable ignoredCards
    set subckts [dict create]
    set top {}
    set globals {}
    set open ""

    foreach card [cards $text $source] {
        lassign $card where line
        set words [tokens $where $line]
        set first [string tolower [lindex $words 0]]
        set letter [string index $first 0]

        if {$letter eq "."} {
            switch -- $first {
                .subckt {
                    if {$open ne ""} {fail "$where: nested .subckt inside $open"}
                    set name [string tolower [lindex $words 1]]
                    if {$name eq ""} {fail "$where: .subckt without a name"}
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
                        lappend ports [string tolower $word]
                    }
                    if {[dict exists $subckts $name]} {fail "$where: subcircuit $name defined twice"}
                    dict set subckts $name [dict create ports $ports instances {}]
                    set open $name
                }
                .ends {
                    if {$open eq ""} {fail "$where: .ends with no open .subckt"}
                    set open ""
                }
                .global {
                    lappend globals {*}[lmap node [lrange $words 1 end] {string tolower $node}]
                }
                default {
                    if {$first ni $ignoredCards} {fail "$where: unknown card: $line"}
                }
            }
            continue
        }

        if {$letter eq "x"} {
            set item [linsert [instance $where $words] end $where]
            if {$open eq ""} {
                lappend top $item
            } else {
                dict with subckts $open {lappend instances $item}
            }
            continue
        }

        if {![string match {[a-wyz]} $letter] || [llength $words] < 3} {
            fail "$where: cannot parse: $line"
        }
    }
    if {$open ne ""} {
        fail "$source: .subckt $open has no .ends"
    }
    return [dict create subckts $subckts top $top globals $globals]
}

proc stress::kit_subckts {} {
    variable kitSubckts
    if {[dict size $kitSubckts]} {return $kitSubckts}
    set folder [file join [kit::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set files [glob -nocomplain -directory $folder *.lib]
    if {[llength $files] == 0} {
        fail "no model library in $folder: set PDK_ROOT to the kit's installation"
    }
    set kitSubckts [dict create]
    foreach file $files {
        foreach card [cards [kit::read_file $file] $file] {
            lassign $card where line
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
                set ports [lsearch -all -inline -not [split [regsub -all {\s+} [regsub {(?i)params:.*|\S+=.*} $rest {}] { }]] {}]
                dict set kitSubckts [string tolower $name] [llength $ports]
            }
        }
    }
    return $kitSubckts
}

# Device lister

proc stress::list_devices {text topName {source netlist}} {
    set netlist [parse $text $source]
    set topName [string tolower $topName]
    set found {}
    foreach item [dict get $netlist top] {
        if {[lindex $item 0] eq $topName} {lappend found $item}
    }
    if {[llength $found] != 1} {
        fail "$source: expected one top-level instance $topName, found [llength $found]"
    }

    set devices {}
    lassign [lindex $found 0] name nodes subckt where
    set actual [lmap node $nodes {global_name $netlist $node}]
    descend $netlist $name $actual $subckt $where 0 devices

    set counts [dict create npn 0 lv 0]
    foreach device $devices {dict incr counts [dict get $device kind]}
    if {[dict get $counts lv] == 0} {
        fail "$source: no sg13_lv_nmos or sg13_lv_pmos under $topName, so the lv stress would measure nothing"
    }
    if {[dict get $counts npn] == 0} {
        fail "$source: no npn13G2 under $topName, so the VCE stress would measure nothing"
    }
    return $devices
}

proc stress::global_name {netlist node} {
    variable ground
    if {$node in $ground} {return 0}
    return $node
}

proc stress::descend {netlist path actual subckt where depth devicesVar} {
    upvar 1 $devicesVar devices
    if {$depth > 64} {fail "$where: hierarchy deeper than 64 levels at $path"}

    if {[string match npn13g2* $subckt]} {
        if {[llength $actual] < 3} {fail "$where: $path has fewer than 3 nodes"}
        lappend devices [dict create kind npn path $path model $subckt \
            nodes [dict create c [lindex $actual 0] b [lindex $actual 1] e [lindex $actual 2]]]
        return
    }
    if {$subckt in {sg13_lv_nmos sg13_lv_pmos}} {
        if {[llength $actual] != 4} {fail "$where: $path needs 4 nodes, has [llength $actual]"}
        lassign $actual d g s b
        lappend devices [dict create kind lv path $path model $subckt \
            nodes [dict create d $d g $g s $s b $b]]
        return
    }

    set subckts [dict get $netlist subckts]
    if {![dict exists $subckts $subckt]} {
        set kit [kit_subckts]
        if {![dict exists $kit $subckt]} {fail "$where: $path uses unknown subcircuit $subckt"}
        if {[dict get $kit $subckt] != [llength $actual]} {
            fail "$where: $path connects [llength $actual] nodes to the kit's $subckt, which has [dict get $kit $subckt] ports"
        }
        return
    }
    set ports [dict get $subckts $subckt ports]
    if {[llength $ports] != [llength $actual]} {
        fail "$where: $path connects [llength $actual] nodes to $subckt, which has [llength $ports] ports"
    }

    set map [dict create]
    foreach port $ports node $actual {dict set map $port $node}
    foreach item [dict get $subckts $subckt instances] {
        lassign $item name nodes child childWhere
        set childActual {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend childActual [dict get $map $node]
            } elseif {$node in [dict get $netlist globals] || [global_name $netlist $node] eq "0"} {
                lappend childActual [global_name $netlist $node]
            } else {
                lappend childActual $path.$node
            }
        }
        descend $netlist $path.$name $childActual $child $childWhere [expr {$depth + 1}] devices
    }
}

proc stress::device_nodes {devices} {
    set nodes {}
    foreach device $devices {
        dict for {terminal node} [dict get $device nodes] {
            if {$node ne "0"} {lappend nodes $node}
        }
    }
    return [lsort -unique $nodes]
}

# Deck writer

proc stress::substitute {path root} {
    set map [list {${ROOT}} $root {$ROOT} $root {${PDK_ROOT}} [kit::pdk_root] {$PDK_ROOT} [kit::pdk_root] \
        {${PDK}} ihp-sg13g2 {$PDK} ihp-sg13g2]
    return [string map $map $path]
}

# Inlines the project's .include files as signoff does for decks (a path relative to the
# including file, else to the project root). Model libraries are dropped because the
# header brings the corner's own.
proc stress::expand {file root {depth 0}} {
    if {$depth > 16} {fail "$file: .include nested deeper than 16 levels"}
    set models [file normalize [file join [kit::pdk_root] ihp-sg13g2 libs.tech ngspice models]]
    set lines {}
    set first [expr {$depth == 0}]
    foreach line [split [string map {\r {}} [kit::read_file $file]] \n] {
        if {$first} {
            lappend lines "* fixture: [string trim $line]"
            set first 0
            continue
        }
        set lower [string tolower [string trim $line]]
        if {[regexp {^\.end\M} $lower] && ![regexp {^\.ends|^\.endc|^\.endl} $lower]} break
        if {[regexp {^\.control\M} $lower]} {
            fail "$file: the fixture must leave .control to the stress deck"
        }
        if {[regexp -nocase {^\s*\.lib\s+\S+\s+\S+} $line]} {
            lappend lines "* dropped: [string trim $line]"
            continue
        }
        if {[regexp -nocase {^\s*\.inc(lude)?\s+(.+?)\s*$} $line -> _ target]} {
            set target [substitute [string trim $target {"'}] $root]
            set resolved ""
            foreach base [list [file dirname $file] $root] {
                set candidate [file normalize [file join $base $target]]
                if {[file exists $candidate]} {
                    set resolved $candidate
                    break
                }
            }
            if {$resolved eq ""} {fail "$file: cannot find included $target"}
            if {[string first $models/ $resolved] == 0} {
                lappend lines "* dropped: [string trim $line]"
                continue
            }
            lappend lines "* begin $target" {*}[split [expand $resolved $root [expr {$depth + 1}]] \n] "* end $target"
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc stress::drop_subckts {text names} {
    set lines {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $names} {
            set skipping 1
        }
        if {!$skipping} {lappend lines $line}
        if {$skipping && [regexp -nocase {^\s*\.ends\M} $line]} {set skipping 0}
    }
    return [join $lines \n]
}

proc stress::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        fail "not a number: $text"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

proc stress::tran_stop {text} {
    foreach card [cards $text fixture] {
        lassign $card where line
        set words [tokens $where $line]
        if {[string tolower [lindex $words 0]] eq ".tran"} {
            if {[llength $words] < 3} {fail "$where: .tran without a stop time"}
            return [number [lindex $words 2]]
        }
    }
    fail "the fixture has no .tran card"
}

# Quoted, because ngspice reads a bus bit such as en[0] in v(...) as an index
proc stress::voltage {node} {
    if {$node eq "0"} {return 0}
    return "\"$node\""
}

# One check per npn13G2 (VCE) and per sg13_lv terminal pair, in device order
proc stress::checks {devices} {
    variable lvPairs
    set result {}
    foreach device $devices {
        set nodes [dict get $device nodes]
        if {[dict get $device kind] eq "npn"} {
            lappend result [dict create kind npn path [dict get $device path] terminals c-e \
                expression "vecmax([voltage [dict get $nodes c]] - [voltage [dict get $nodes e]])"]
            continue
        }
        foreach pair $lvPairs {
            lassign $pair one two
            lappend result [dict create kind lv path [dict get $device path] terminals $one-$two \
                expression "vecmax(abs([voltage [dict get $nodes $one]] - [voltage [dict get $nodes $two]]))"]
        }
    }
    return $result
}

# ngspice reduces each waveform to its peak, so only one row per check comes back. Every
# row starts far below zero and must be overwritten, because a vector that fails to
# evaluate only prints an error and leaves the row as it was.
proc stress::control {devices table} {
    variable unset
    set checks [checks $devices]
    set count [expr {[llength $checks] + 1}]
    set lines [list .control run "setplot tran1" "let stress_peak = vector($count) * 0 + $unset"]
    set index 0
    foreach check $checks {
        lappend lines "let stress_peak\[$index\] = [dict get $check expression]"
        incr index
    }

    # The last row is the time reached, to catch a transient that stopped early
    lappend lines "let stress_peak\[$index\] = time\[length(time) - 1\]" \
        "setplot new" "let peak = tran1.stress_peak" "wrdata $table peak" quit .endc
    return [join $lines \n]
}

proc stress::save_lines {devices} {
    set lines {}
    set row {}
    foreach node [device_nodes $devices] {
        lappend row "v($node)"
        if {[llength $row] == 8} {
            lappend lines ".save [join $row]"
            set row {}
        }
    }
    if {[llength $row]} {lappend lines ".save [join $row]"}
    return [join $lines \n]
}

proc stress::write_deck {out title parts devices table} {
    set channel [open $out w]
    puts $channel "* $title"
    foreach part $parts {puts $channel $part}
    puts $channel [save_lines $devices]
    puts $channel [control $devices $table]
    puts $channel .end
    close $channel
}

# Maximum finder

proc stress::read_table {file count} {
    variable unset
    if {![file exists $file]} {fail "no peak table $file: the simulation wrote nothing"}
    set values {}
    foreach line [split [kit::read_file $file] \n] {
        if {[string trim $line] eq ""} continue
        set value [lindex $line end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$file: not a number in row [expr {[llength $values] + 1}]: $line"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        fail "$file: [llength $values] rows where $count were expected"
    }
    set index 0
    foreach value $values {
        if {$value <= $unset / 10} {
            fail "$file: row [expr {$index + 1}] was never computed"
        }
        incr index
    }
    return $values
}

# Returns {npn value path terminals lv value path terminals end time}
proc stress::worst {devices table stopTime} {
    set checks [checks $devices]
    set values [read_table $table [expr {[llength $checks] + 1}]]
    set reached [lindex $values end]
    if {$reached < $stopTime * (1 - 1e-6)} {
        fail "$table: the transient reached $reached s of $stopTime s"
    }

    set result [dict create]
    foreach check $checks value [lrange $values 0 end-1] {
        set kind [dict get $check kind]
        if {![dict exists $result $kind] || $value > [dict get $result $kind value]} {
            dict set result $kind [dict create value $value path [dict get $check path] \
                terminals [dict get $check terminals]]
        }
    }
    dict set result end $reached
    return $result
}

# The fixture with the netlist's own subcircuits dropped, and the devices of both under TOP.
proc stress::fixture_devices {fixture netlist top} {
    set cells [kit::read_file $netlist]
    set names [dict keys [dict get [parse $cells $netlist] subckts]]
    set body [drop_subckts [expand $fixture [pwd]] $names]
    return [list $body [list_devices "$cells\n$body" $top "$netlist + $fixture"]]
}

# ngspice runs

# signoff points SPICE_USERINIT_DIR at its own start-up file, with [spice] init, so that
# one wins; a start-up file in the run folder would hide it.
proc stress::ngspice {folder deck log} {
    file delete [file join $folder .spiceinit]
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        kit::spiceinit $folder
        set ::env(SPICE_USERINIT_DIR) $folder
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here

    # ngspice exits 0 after most errors met inside .control, so the log decides too
    set log [file join $folder $log]
    set text [expr {[file exists $log] ? [kit::read_file $log] : ""}]
    foreach pattern {{(?n)^.*Undefined parameter.*$} {(?n)^\s*(Error|ERROR)\M.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*Transient solution failed.*$}} {
        if {[regexp $pattern $text match]} {
            fail "ngspice failed, see $log: [string trim $match]"
        }
    }
    if {$status} {
        fail "ngspice failed, see $log: $message"
    }
}

proc stress::report {worst} {
    foreach {kind figure label} {npn vce_max_v VCE lv lv_vmax_v "terminal-pair voltage"} {
        set entry [dict get $worst $kind]
        puts [format "%s = %.4f" $figure [dict get $entry value]]
        puts "largest $label at [dict get $entry path] ([dict get $entry terminals])"
    }
}

# Command entry

proc stress::options {arguments defaults} {
    set options $defaults
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && [dict exists $defaults [string range $word 1 end]]} {
            set arguments [lassign $arguments value]
            dict set options [string range $word 1 end] $value
        } else {
            lappend positional $word
        }
    }
    return [list $options $positional]
}

proc stress::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: run this through signoff, or set it by hand"
    }
    return $::env($name)
}

proc stress::run {arguments} {
    lassign [options $arguments {top xdut}] options positional
    set fixture [expr {[llength $positional] ? [lindex $positional 0] : "benches/stress_fixture.sp"}]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set folder [file normalize [environment SIGNOFF_DIR]]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed corner"}]

    lassign [fixture_devices $fixture $netlist [dict get $options top]] body devices
    set stop [tran_stop $body]

    file mkdir $folder
    set deck [file join $folder stress.sp]
    set table stress_peaks.txt
    file delete -force [file join $folder $table]
    write_deck $deck "stress at $corner" [list ".include $header" ".include $netlist" $body] $devices $table
    ngspice $folder stress.sp stress.log

    set worst [worst $devices [file join $folder $table] $stop]
    set npn 0
    foreach device $devices {if {[dict get $device kind] eq "npn"} {incr npn}}
    puts [format "checked %d npn13G2 and %d sg13_lv devices over %.4g s" $npn [expr {[llength $devices] - $npn}] [dict get $worst end]]
    report $worst
}

proc stress::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        list {
            lassign [options $arguments {top xdut}] options files
            if {[llength $files] == 0} {fail "usage: stress.tcl list NETLIST... ?-top xdut?"}
            set text [join [lmap file $files {kit::read_file $file}] \n]
            foreach device [list_devices $text [dict get $options top] [join $files +]] {
                set terminals [lmap {terminal node} [dict get $device nodes] {
                    format %s=%s $terminal [expr {$node eq "0" ? 0 : "v($node)"}]
                }]
                puts "[dict get $device model] [dict get $device path] [join $terminals]"
            }
        }
        deck {
            lassign [options $arguments {top xdut}] options files
            if {[llength $files] != 4} {fail "usage: stress.tcl deck FIXTURE NETLIST HEADER OUT ?-top xdut?"}
            lassign $files fixture netlist header out
            lassign [fixture_devices $fixture $netlist [dict get $options top]] body devices
            tran_stop $body
            write_deck $out "stress deck" [list ".include [file normalize $header]" \
                ".include [file normalize $netlist]" $body] $devices stress_peaks.txt
        }
        run {
            run $arguments
        }
        default {
            fail "usage: stress.tcl list|deck|run ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
