# Drawn core

The core (polagil_core: INT1, INT2, the feedback and Q conveyors, C_B and C_L) is drawn by one Magic
script, layout/core.tcl, into one layout cell. `make layout` writes build/layout/polagil_core.gds and
the core's schematic as one deck (build/layout/polagil_core.spice) for LVS. The MOS devices come from
Magic's own IHP generator; npn13G2, rppd, rsil, rhigh and cap_cmim are the kit's KLayout PCells, written
by layout/kit_cells.py and read into Magic with `gds readonly true`, so their layers reach the GDS
unchanged. Every device keeps the schematic's size.

![Drawn core](polagil_core_layout.png)

The picture is made by `$PYTHON_EXE layout/core_png.py build/layout/polagil_core.gds
doc/polagil_core_layout.png` from the layout at commit "Lead on B in rsil, whose resistance
follows the conveyors' lag over temperature". The core measures 441 x 438 um (193,190 um2 as
signoff prints it).

## Floor plan

Devices stand in rows. Each pin rises (or, in the top row, falls) on a Metal3 stub to a Metal4
track of its net in the channel beside the row, and a net that reaches several channels, or is a
port, gets a vertical Metal5 spine near its pins. Metal1 and Metal2 stay inside the devices, with
one exception: each follower output (E2) runs on Metal2 along the centre line of its row, from the
follower's source and well to its current source's drain, and drops to the npn13G2 bases through
Metal3, so it never enters a channel. From the bottom up:

| rows | content |
|---|---|
| MIM row | the Q conveyor's X capacitor (four 57.5 um units) and the Q slices' bias filters |
| resistor rows | the slice biases' rhigh pull-ups and rppd filters, turned along x; INT1's resistors, RB and RL |
| slice bias row | the MOS of the eight slice biases |
| INT1 row | INT1's bias MOS, follower group (follower, source, output npn) and output MOS |
| Q row | the four Q slices' follower groups (follower, source, two output npn), then their folds and sinks |
| INT1 stack row | INT1's diode stack and mirror npn13G2 |
| unit rows | 16 unit conveyors (INT2 and the three feedback slices), one 27 um column each: the follower groups in one row, the B sources in the next |
| top MIM row | the C_B and C_L array, INT1's filter and stack bypass, the other bias filters |

The unit columns run, left to right, 1W 2W 2W 3W 3W 3W 1U 3U 2U 3W 3W 3W 1W I2 2W 2W, where k is the
slice, U its unity unit and W a weighted unit, and I2 is INT2. Each slice's weighted units pair off
about its unity unit, so its Z1 and ZW outputs share a centroid in both rows.

C_B and C_L are 33 and 10 units of 7.23 um cap_cmim in a 7 x 7 block. The C_L units and six
dummy units inside the block sit in point-symmetric pairs about the centre, and a ring of 32 more
dummies surrounds it. Every dummy has both plates on VSS. Each gap between unit rows holds one
TopMetal2 bus, B and L in turn, so the two nodes never run side by side, and Metal4 buses for the
bottom plates. The block first held 37 and 12 units, the schematic's values. The drawn wiring adds
about 0.43 pF on B and 0.28 pF on L, mostly the fringe of the array's TopMetal plates and buses and
of the Metal4 tracks, which put f0 at |A| = 0 10% under the schematic's. Four units of C_B and two
of C_L became dummies for it (doc/failures.md, "Extracted core: Q at |A| = 3 against the tuning
law").

The lead resistor of C_B (RB) is a 2 um by 11.4 um rsil, turned along x in the resistor rows, with
a Metal1 pad under each Via1 because rsil's contact strips are narrower than Via1's end-cap
enclosure. RL stays a 4.19 um by 1.1 um rppd.

## Checks

`signoff run signoff/polagil_core.toml --only drawn` passes DRC (the kit's KLayout deck, density and
antenna rules aside), LVS (198 devices and 82 nets on each side after merging, netgen: "Circuits
match uniquely") and pex. The planted
fault tests/faults/core_unit_wrong_slice.patch moves slice 1's unity unit onto slice 2's bias line,
and LVS catches it (`signoff run signoff/polagil_core.toml --only faults`). The fault's build
redraws the layout and the LVS deck alone, because the extraction stops at the mismatch.

## Extracted core

Both configurations simulate the drawn core from its extraction: `make layout` runs `signoff
extract` and writes build/layout/polagil_core_extracted.spice, Magic's netlist with selft=0 added
to every npn13G2, and each configuration names that file as the cell's `extracted` netlist. Magic
writes the npn13G2 with nx alone, so without that edit self-heating is on where every schematic
leaf has it off, and the operating point stopped on a NaN (doc/failures.md). signoff checks that
the file matches the schematic and carries Magic's capacitance.

The wiring loads B with 434 fF and L with 275 fF (to VSS, VDD and other nets) and each follower
output (E2) with 17 fF in the units, 25 fF in the Q slices and 31 fF in INT1, against the 6 to
10 fF that the schematic estimated. Most of B's and L's load is the fringe of the array's TopMetal
plates and buses and of the Metal4 tracks. Runs on copies of the extracted netlist with parts of
its capacitance taken out show that the unit follower outputs and INT1's diode stack make most of
the extra lag, and B and L the drop in f0. The array lost four C_B units and two C_L units to the
wiring, the lead on B became an rsil, and the Q slices' current rose by 10% (doc/failures.md).

Tuning runs of signoff/polagil.toml on the extracted core as it now stands (`signoff sim
--samples 0 signoff/polagil.toml tuning --corner C`, 2026-12-23 22:46 to 22:50 UTC):

| corner | f0 (MHz), \|A\| = 0/1/2/3 | Q, \|A\| = 0/1/2/3 | law error (%), \|A\| = 1/2/3 |
|---|---|---|---|
| tt | 207.2 / 418.2 / 643.8 / 876.4 | 4.85 / 3.83 / 3.97 / 5.62 | 0.93 / 3.58 / 5.75 |
| slow_cold | 186.0 / 377.4 / 579.8 / 787.1 | 4.87 / 4.05 / 4.34 / 6.21 | 1.45 / 3.90 / 5.78 |
| fast_hot | 229.4 / 461.0 / 707.2 / 955.1 | 5.18 / 4.09 / 4.41 / 6.80 | 0.48 / 2.75 / 4.09 |

## Bias cell

The bias cell (polagil_bias) is its own layout cell, drawn by the same script with
`CORE_CELL=polagil_bias`, and `make layout` writes it to build/layout/polagil_bias.gds. It uses the
core's row and channel scheme and the same device sources. Its schematic, cells/polagil_bias.spice,
is the LVS reference as it stands. From the bottom up:

| rows | content |
|---|---|
| bottom MIM row | VCM1's three hold capacitors and the PTAT mirror filter (20 um) |
| resistor row | the VCM1 string's rppd and npn13G2, the VCMH string's rppd, the VREF_IN divider and a substrate tap |
| NMOS row | the PTAT and I_Q input mirrors |
| PTAT mirror row | the PM diode and every PMOS on PM (bias outputs, the three feedback slices' at 9.2 um for 0.92 of the rest, string sources, follower pull-ups) |
| I_Q mirror row | the QM diode, the four Q slice references and the two string diodes (G1, VGL) |
| follower row | the VCM1 and VCMH followers, 32 and 64 fingers |
| top MIM row | VCMH's three hold capacitors and the I_Q mirror filter (20 um) |

The kit's deck allows at most 5625 um2 of MIM in one device (MIM.g), so a 150 um plate cannot be
drawn in one piece. Each hold capacitor is therefore four 75 um units in a 2 x 2 block, whose Metal5
plates overlap and whose top plates are joined by a TopMetal1 square at the block's centre. The
schematic carries the same units (w = l = 75 um, m = 4). In a scratch ngspice AC run at 1 MHz
(cap_typ), four units give 33.798 pF against 33.774 pF for one 150 um plate, 0.07% more from the
longer edge.

The cell measures 484 x 426 um (polagil_bias.area_um2 = 2.0619e+05 in the run below). The MOS and
resistor rows are only some 120 um wide, so most of the space between the MIM rows is empty. A
tighter cell would put part of the hold capacitance beside the rows.

`signoff run signoff/polagil_core.toml --only drawn -j 1` (2026-12-23 22:08 UTC) passes DRC with no
violation, LVS (38 devices and 19 ports match, port order as configured) and pex (1106 fF of wiring,
Magic's "c" extraction) for polagil_bias, and the same three checks for polagil_core. The core
bench runs on both extractions in signoff/polagil_core.toml. The bias cell's one npn13G2 runs
there with Magic's netlist as it is, with self-heating on, and its operating point converged at
every corner and setting. signoff/polagil.toml lists the bias cell with its schematic only, beside
conv_in and conv_out, which are not drawn. With the feedback slices' references at 9.2 um, the
whole `signoff run signoff/polagil_core.toml` (2026-12-25 07:24 UTC) passes DRC and LVS on both
cells, the planted layout fault and core_tuning_law (2.26%), with the same areas.
