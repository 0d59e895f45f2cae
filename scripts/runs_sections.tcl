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

proc runs::section_kick {folder} {
    set runs [order [collect $folder kick] acode]
    set rows {}
    foreach run $runs {
        set verdict "no value"
        if {[dict exists $run figures sigma_per_us]} {
            set verdict [expr {[dict get $run figures sigma_per_us] < 0 ? "decays" : "grows"}]
        }
        lappend rows [list [dict get $run corner] [at $run acode] [figure $run sigma_per_us] \
            [figure $run ring_mhz %.1f] [figure $run pole_q] [figure $run half_cycles %.0f] $verdict]
    }
    return "## Kick at every setting and corner

Ringing of RFOUT after a 10 mV, 100 ps kick of the source EMF with no signal, from
`make kick-table` (`signoff sim signoff/polagil.toml kick --corner C --at acode=N`) on the
extracted core with the other blocks' schematics, [design], [times $runs]. The rate sigma is the slope of the log swing over the
half-cycles fitted, negative for a decaying mode, and the pole Q has its sign (negative for a
growing mode).

[table {corner {\|A\|} {sigma (1/us)} {ring (MHz)} {pole Q} half-cycles mode} $rows][misses $runs sigma_per_us]"
}

# smallest and largest of the figures NAMES of a run, or "no value" when one is missing
proc runs::span {run names} {
    set values {}
    foreach name $names {
        if {![dict exists $run figures $name]} {return "no value"}
        lappend values [dict get $run figures $name]
    }
    set values [lsort -real $values]
    return "[format %.4g [lindex $values 0]] to [format %.4g [lindex $values end]]"
}

proc runs::enabled_units {setting} {
    set names {}
    foreach {slice count} {1 3 2 5 3 7} {
        if {$slice > $setting} break
        for {set unit 1} {$unit <= $count} {incr unit} {lappend names fb_${slice}_${unit}_ua}
    }
    return $names
}

proc runs::section_core_dc {folder} {
    set runs [order [collect $folder core_dc] acode]
    set rows {}
    foreach run $runs {
        lappend rows [list [dict get $run corner] [at $run acode] [figure $run int2_ua %.4g] \
            [span $run [enabled_units [at $run acode]]] [figure $run int2_net_b_ua %.2f] \
            [figure $run fb_net_b_ua %.2f] [figure $run in_net_b_ua %.2f] [figure $run q_int1_net_b_ua %.2f] \
            [figure $run l_clamp_ua %.2g] [figure $run lb_ratio %.4g] [figure $run lb_law_error_pct %.2f] \
            [figure $run lb_held_ratio %.4g] [figure $run lb_held_law_error_pct %.2f]]
    }
    return "## Unit currents, DC balance and the L-to-B transconductance

The core alone between its port models (benches/core_ports.sp), from `make core-dc`
(`signoff sim signoff/polagil.toml core_dc --corner C --at acode=N`) on the schematic, [design],
[times $runs]. Currents are the DC collector currents of INT2's and each enabled feedback unit's
output npn, and the net DC current that each block delivers into B (INT2 and the feedback units
with their B sources, conv_in from its port model, the Q slices and INT1's input as the rest).
The L clamp's current flows from L to VCMH. The L-to-B transconductance is the current into B,
held at its level, per volt on L at 1 MHz, over the same at setting 0 in the same run, against
(1 + \\|A\\|)^2 within 1%. It is given with VCMH as built and with VCMH held at its level.

[table {corner {\|A\|} {INT2 (uA)} {feedback units (uA)} {INT2 net into B (uA)} {feedback net into B (uA)} {conv_in into B (uA)} {Q and INT1 into B (uA)} {L clamp (uA)} {L-to-B ratio} {error (%)} {ratio, VCMH held} {error, VCMH held (%)}} $rows][misses $runs lb_law_error_pct]"
}

proc runs::section_damping {folder} {
    set runs [order [collect $folder core_dc] acode]
    set rows {}
    foreach run $runs {
        lappend rows [list [dict get $run corner] [at $run acode] [figure $run gb_ms %.4g] \
            [figure $run gb_ratio %.4g] [figure $run gb_law_error_pct %.1f]]
    }
    return "## Conductance at B against the setting

The real part of the admittance at B at the setting's nominal f0, (1 + \\|A\\|) x 200 MHz, with L
held at its level, over the same at setting 0 and 200 MHz in the same run, against 1 + \\|A\\|
within 3%. It holds the Q slices' damping, the output conductance of every conveyor on B and the
loss of C_B's lead resistor, which grows with the square of the frequency. From the runs of
`make core-dc` on the schematic, [design], [times $runs].

[table {corner {\|A\|} {G_B (mS)} {over setting 0} {error (%)}} $rows][misses $runs gb_law_error_pct]"
}

proc runs::section_level {folder} {
    set runs [order [collect $folder level] acode level_dbm]
    set rows {}
    foreach run $runs {
        lappend rows [list [dict get $run corner] [at $run acode] [at $run level_dbm] \
            [figure $run tone_gain_db %.2f] [figure $run compression_db %.2f] [figure $run hd3_dbc %.1f]]
    }
    return "## Tone level sweep

A tone alone at f0 of the setting (from the AC peak of the same run), at the available power of
the 50-ohm source, from `make level-sweep` (`signoff sim signoff/polagil.toml level --corner C
--at acode=N --at level_dbm=P`, 20 periods after 150 ns, bins taken by scripts/tone_level.tcl) on
the schematic, [design], [times $runs]. The tone gain is RFOUT over the source EMF at f0; the
compression is the AC gain at f0 over it, and HD3 is RFOUT's 3 f0 bin over its f0 bin. The budget
is at most 1 dB of compression and -30 dBc at -40 dBm.

[table {corner {\|A\|} {level (dBm)} {tone gain (dB)} {compression (dB)} {HD3 (dBc)}} $rows][misses $runs hd3_dbc]"
}

proc runs::section_rail {folder} {
    set runs [order [collect $folder rail_inject] acode]
    set rows {}
    foreach run $runs {
        set row [list [dict get $run corner] [at $run acode]]
        foreach rail {vcm1 vcmh vgl} {
            lappend row [figure $run ${rail}_mv] [figure $run ${rail}_b_mv] [figure $run ${rail}_f0_mv] [figure $run ${rail}_b_f0_mv]
        }
        lappend rows $row
    }
    set header {corner {\|A\|}}
    foreach rail {VCM1 VCMH VGL} {
        lappend header "$rail at 1 MHz" "B at 1 MHz" "$rail at f0" "B at f0"
    }
    return "## Injection into the core rails

1 mA of AC current into VCM1, VCMH and VGL in turn, at 1 MHz and at the setting's nominal f0,
(1 + \\|A\\|) x 200 MHz, with the ripple in mV on the rail itself and at B. The core sits alone
between its port models (benches/core_ports.sp) with its bias from polagil_bias, from `make
rail-inject` (`signoff sim signoff/polagil.toml rail_inject --corner C --at acode=N`) on the
schematic, [design], [times $runs]. The analysis is small-signal, so a figure is the rail's or
B's transimpedance in ohms, and a ripple larger than the rail's headroom only says that the node
is not held at that frequency.

[table $header $rows][misses $runs vcm1_mv]"
}

proc runs::section_startup {folder} {
    set runs [order [collect $folder startup] acode]
    set rows {}
    foreach run $runs {
        lappend rows [list [dict get $run corner] [at $run acode] [figure $run idle_ratio %.2g] \
            [figure $run tone_gain_error_db %.2f] [figure $run rejection_db %.1f]]
    }
    return "## Start-up at settings 1 and 2

The startup bench (supplies and references ramped from zero, the channel stimulus at 2.8 us,
rejection over 1 us from 3 us, RFOUT quiet before the stimulus and the tone gain within 3 dB of
the AC gain) at settings 1 and 2, from `make startup-settings` (`signoff sim
signoff/polagil.toml startup --corner C --at acode=1,2`) on the schematic, [design],
[times $runs]. The row's limit is 15 dB.

[table {corner {\|A\|} {idle ratio} {tone gain error (dB)} {rejection (dB)}} $rows][misses $runs rejection_db]"
}

proc runs::section_core {folder} {
    set runs [order [collect $folder core] acode]
    set rows {}
    foreach run $runs {
        lappend rows [list [dict get $run corner] [at $run acode] [figure $run f0_mhz %.1f] \
            [figure $run f0_base_mhz %.1f] [figure $run q %.3g] [figure $run law_error_pct %.2f]]
    }
    return "## Core tuning law

The core alone, driven at B from a current source with conv_in's output admittance and loaded at
OUT with conv_out's input (benches/core_ports.sp), its bias from polagil_bias, from `make core`
(`signoff sim signoff/polagil_core.toml core --corner C`, settings 1 to 3) on the schematic,
[design], [times $runs]. f0 is the peak of OUT, Q has the sign of the resonance, and the law error
is \\|f0(\\|A\\|)/f0(0)/(1 + \\|A\\|) - 1\\|, at most 6%.

[table {corner {\|A\|} {f0 (MHz)} {f0(0) (MHz)} Q {law error (%)}} $rows][misses $runs law_error_pct]"
}

proc runs::section_ports {folder} {
    set runs [order [collect $folder ports] acode]
    set rows {}
    foreach run $runs {
        lappend rows [list [dict get $run corner] [at $run acode] [figure $run b_r_kohm %.4g] \
            [figure $run b_c_ff %.3g] [figure $run b_current_ua %.2f] [figure $run out_r_ohm %.4g] \
            [figure $run out_c_ff %.3g] [figure $run out_level_v %.4g]]
    }
    return "## Port blocks seen from the core

conv_in's output at B, held at VCM1, and conv_out's input, each fitted as a resistor in parallel
with a capacitor at the setting's nominal f0, with conv_in's net DC current into B and conv_out's
input level. These are the port models of benches/core_ports.sp. From `make ports` (`signoff sim
signoff/polagil.toml ports --corner C --at acode=N`) on the schematic, [design], [times $runs].

[table {corner {\|A\|} {conv_in R (kohm)} {conv_in C (fF)} {conv_in DC into B (uA)} {conv_out R (ohm)} {conv_out C (fF)} {conv_out input (V)}} $rows][misses $runs b_r_kohm]"
}

# MOS and HBT, passives, temperature and supply of each corner that the crossings start from
set runs::cornerConditions {
    tt {tt typical 27 3.3} slow_cold {ss wcs -40 3.0} fast_hot {ff bcs 85 3.6}
    ss_bcs {ss bcs -40 3.0} ff_wcs {ff wcs 85 3.6}
}

proc runs::section_crossings {folder} {
    set rank {tt 0 ss 1 ff 2 typical 0 wcs 1 bcs 2}
    set keyed {}
    foreach run [collect $folder powerup] {
        lassign [dict get $::runs::cornerConditions [dict get $run corner]] process passives temp vdd
        if {[dict exists $run at temp]} {set temp [dict get $run at temp]}
        if {[dict exists $run at vdd]} {set vdd [dict get $run at vdd]}
        dict set run conditions [list $process $passives [format %g $temp] [format %.1f $vdd]]
        set key [list [dict get $rank $process] [dict get $rank $passives] $temp $vdd [at $run acode]]
        lappend keyed [list $key $run]
    }
    set rows {}
    foreach item [lsort -command runs::compare $keyed] {
        set run [lindex $item 1]
        lassign [dict get $run conditions] process passives temp vdd
        lappend rows [list $process $passives $temp $vdd [at $run acode] [figure $run b_swing_mv %.3g] \
            [figure $run f0_mhz %.1f] [figure $run q %.3g] [figure $run law_error_pct %.2f]]
    }
    set runs [lmap item $keyed {lindex $item 1}]
    return "## Power-up tuning at the crossings

The powerup bench (supply, references and enables ramped from zero over 0.5 us, B's swing over
the last 300 ns of 2.5 us, then AC of S21 from the operating point that equals the state reached)
at settings 0 to 3, at the crossings and at the three corners, from `make crossings` (`signoff sim
signoff/polagil.toml powerup --corner C --at acode=0,1,2,3 --at law=1 --at temp=T --at vdd=V
--at vdd_dig=D`, and signoff/polagil_crossings.toml for the passives against the transistors) on
the extracted core, [design], [times $runs]. HBT follows the MOS corner. The enables are driven
at 1.08 V with a 3.0 V supply and 1.2 V with 3.6 V. Q is signed, and the law error compares f0
with f0 at setting 0 from its own power-up. The specification asks for Q from 3.5 to 7, f0 at
setting 0 from 160 to 240 MHz and a law error of at most 6%, and the bench's own bound on B's
swing is 1 mV.

[table {MOS {passives} {temp (C)} {VDD (V)} {\|A\|} {B swing (mV)} {f0 (MHz)} Q {law error (%)}} $rows][misses $runs q]"
}
