# Sections of doc/runs.md, one proc each, written by scripts/runs.tcl

set runs::groupNames {
    source {source (50 ohm)} conv_in conv_in int1 INT1 int2 {INT2 with its B source} feedback {feedback units}
    q {Q slices} core_leads_clamp {core lead resistors and L clamp} conv_out {conv_out with R_L}
    bias polagil_bias fixture {load and enable resistors}
}

proc runs::section_noise {folder} {
    set runs [order [collect $folder noise_split] acode]
    set header {block}
    foreach run $runs {lappend header "[dict get $run corner] nV/rtHz" "[dict get $run corner] %"}
    set rows {}
    foreach {group name} $::runs::groupNames {
        set row [list $name]
        foreach run $runs {lappend row [figure $run noise_${group}_nv] [figure $run noise_${group}_pct %.2g]}
        lappend rows $row
    }
    set row {total}
    foreach run $runs {lappend row [figure $run noise_total_nv] 100}
    lappend rows $row
    set row [list "f0 (MHz)"]
    foreach run $runs {lappend row [figure $run f0_mhz %.1f] ""}
    lappend rows $row
    return "## Noise by block at \\|A\\| = 3

Input-referred noise density at f0 of setting 3, by block: each block's share of the output noise
over the gain from the source EMF, and its percent of the output noise power. Made by
`make noise-split` (`signoff sim signoff/polagil.toml noise_split --corner C --at acode=3`, one
.noise point with every device's contribution, grouped by scripts/noise_split.tcl) on the
schematic, [design], [times $runs]. The blocks are the instance groups xdut.xin, xdut.xcore.xi1,
xdut.xcore.xi2 with xsb0 and xmb0, xdut.xcore.xfb, xdut.xcore.xq, the rest of xdut.xcore,
xdut.xout and xdut.xbias. The limit is 12 nV/rtHz.

[table $header $rows][misses $runs noise_total_nv]"
}
