# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from
the schematic at tt unless a corner is named. The first four entries and the three attempts come from
design decks run while sizing (the core or the unit with ideal rails and bias currents), which are not
kept in the repository; the two open entries come from runs A and C of README.md.

## Unit conveyor with mirrored Z outputs was too slow

The first unit conveyor took both halves of the X current to Z through mirrors: an sg13_lv PMOS mirror
for the npn half and an npn mirror for the PMOS half. Its Z current lagged Y by 0.56 rad at 800 MHz
(0.18 rad at M2's source, 0.23 rad in the lv mirror, the rest in the hv cascode and the npn mirror),
so a two-integrator loop lagged by over 1 rad at |A| = 3. The conveyor now brings its two output
devices out directly (ZN is the npn collector, ZP the PMOS drain). INT1 drives L straight from its npn
collector, which needs L about 0.5 V above INT1's X, so INT2 and the feedback units sit on a second
rail, VCM_HI at 0.62 VDD. Only the Z+ stages of INT2 and the feedback units keep one mirror per half.

## Q slices with their own DC sources pulled INT2 off balance

Q slices whose PMOS half drove B had a fixed DC sink beside them. The sink never matched the slice's
real quiescent current, and INT2 had to absorb the difference: with two Q slices at |A| = 0, f0 fell
from 206 to 82 MHz. Each slice now sinks a mirrored copy of its own npn current, so the net DC into B
is the slice's X current, which is zero at balance.

## Two-mirror damping path turned into negative damping near 400 MHz

The Q slice damped B with both halves, the npn half through an lv mirror and an npn mirror. Near
400 MHz that path lags by more than 90 degrees and cancels the direct PMOS half, so Q at |A| = 1 rose
to 23 to 40 while the neighbouring settings stayed near 5. Slices 1 to 3 now low-pass the npn sink
(50 kohm and 1 pF), so they damp with the PMOS half alone; the always-on slice 0 keeps the two-mirror
path, which still works at 200 MHz.

## Operating point of the whole filter did not converge

With the VCM_HI buffer built as an OTA driving an npn follower, ngspice found no operating point for
the whole filter, and a 3 us power-up transient at |A| = 3 settled in a latched state (B at 0.90 V,
L at 1.37 V, INT1's npn saturated, 5.4 mA from the supply). A DC sweep of VDD from 0 V reached the
right state, and the operating point converged whenever the base of the VCM_HI follower was driven
from a stiff source. VCM_HI is now an open-loop npn follower whose base divider carries one VBE of its
own, and each unit conveyor has a 1 Mohm keeper from E1 to X so that a disabled unit's M4 stays off
instead of floating. Settings 1 and 2 still needed help, so the build writes a nodeset for every
corner and setting from a supply sweep (scripts/opguess.tcl).

## Q and the tuning law at high settings

The loop still lags at 600 to 800 MHz, and the sixteen feedback units load L (about 260 fF, as much
as C_L). Q falls from about 7.5 at |A| = 0 to 2.4 at |A| = 3, and f0 reaches only about 3.1 times
f0(0) at |A| = 3. Three recorded attempts:

1. Series rppd in both capacitors to cancel the lag (grids of 0 to 400 ohm at several C_B/C_L ratios,
   ideal rails): Q could be made flat only at the cost of a tuning-law overshoot of +7 to +15%, and the
   result moved strongly with each value.
2. Q slices at different currents for slice 0 and slices 1 to 3: Q at |A| >= 1 barely moved, which
   showed the damping at high settings comes from the feedback units' loading and lag, not from the Q
   slices.
3. Filtered damping sinks (above) with C_B = 1.0 pF, C_L = 0.25 pF, 90 and 100 ohm leads: best
   figures so far, still outside the Q range at |A| = 3 and the tuning law at |A| = 2 and 3.

The rows stay pending with their best figures. A faster unit conveyor is the fix: the PMOS follower
M2 and the lv mirror set most of the lag.

## Channel selection fails at |A| = 0 and 1 (open)

The channel bench at tt gives 13.2 dB at |A| = 0 and -23.0 dB at |A| = 1 (run A). At |A| = 0 the
core compresses at -40 dBm: Q is about 7.5 and the damping of the single Q slice is small, so B
swings too far. At |A| = 1 the filter oscillates in the transient near 3 f0: the same deck with both
inputs at -76 dBm still gives -16.6 dB, although the AC run shows a clean peak with Q = 7.3. Not
fixed yet. The next steps are a lower conv_in drive per setting, more damping at |A| = 0 and 1, and a
look at the stability of the lead networks and the Q slices' filtered sinks at 1.2 GHz.

## Disabled Q slice and conv_in lv diode over their ratings (open)

The stress bench at fast_hot gives 2.59 V VCE on the Q3 of a disabled Q slice: with no current in
the slice, its collector floats up under the hv NMOS cascode of the output stage. conv_in's lv
mirror diode sees 2.34 V from drain to bulk during the supply ramp and the -25 dBm stimulus. Not
fixed yet: the disabled slice needs its collector node clamped, and the lv diode a cascode that
follows the supply ramp.

# Second cut

The entries below come from design decks of the whole filter (op and AC at tt, slow_cold and
fast_hot), which are not kept in the repository, and from run A of README.md where it is named.

## The operating point had no search path with push-pull rails

With VCM1 and VCMH driven by NMOS and PMOS followers in push-pull, ngspice found no operating point
at |A| = 1 to 3 (gmin stepping, source stepping and the transient operating point all failed), while
the same core with linear 140-ohm rails converged at every setting. Both halves of a push-pull can sit
off together during the search. The units were then reduced to their PMOS follower and output npn
(the PMOS half fed no output), so every unit returns current into VCMH and INT1 returns current into
VCM1. Each rail is now one wide PMOS follower that only sinks, with a 50 uA pull-up, and the operating
point converges at all four settings at tt.

## Power-up latches with L at a rail

Two latched states were found as operating points. With L near VDD every unit saturates and dumps its
follower current into VCMH, which lifts the rail under a weak sink. With VCM1 lifted by INT1's npn,
INT1's diode stack follows X up and its mirror pulls L to VSS. The wide sinks hold both rails, the
cascode of INT1's L source is gated from the VCMH string so that L cannot rise far above VCMH, and a
diode from L to VCMH bounds L while the operating point is searched.

## Disabled input quarters left lv nodes floating

A disabled quarter of conv_in has its hv cascode off, so its lv cascode node had no DC path and the
operating point stalled on it. A small PMOS now ties that node to VDD while the quarter is disabled.

## Q rose with the setting

With the lead resistors at 0.9 um length, Q was 5.8 at |A| = 0 and 9.7 at |A| = 3 at tt: the net
phase at f0 still lagged more at higher settings. At 0.8 um Q at |A| = 3 rose to 14.5, which showed
the direction. At 1.1 um Q is 4.0 to 4.8 at tt. Q at slow_cold stays 0.06 under the 3.5 limit at
|A| = 2 and 3 (run A); this is the first recorded attempt on q_range.

## f0 at fast_hot above the limit

With C_B at 42 um and C_L at 24 um, f0 at |A| = 0 was 249.8 MHz at fast_hot. Both sides were raised
about 5%, which gives 205.7, 182.7 and 230.7 MHz at tt, slow_cold and fast_hot (run A).

## Operating point still missing in some runs

At fast_hot |A| = 0 (channel and startup benches) and in 20 of 48 mismatch samples at tt, the
operating point is still not found (run A). The default gmin of 1e-12 S was raised to 1e-10 S in the
fixture, which let |A| = 1 converge; the remaining runs are open.

## X capacitor too large for one MIM device

Drawn as one 115 um plate, the Q conveyor's X capacitor broke the kit's limit of 5625 um2 for one MIM
device (MIM.g, KLayout DRC of the first whole core, 2026-12-23). It is now four 57.5 um units in the
schematic and the layout, with the same area and 0.1% more capacitance from the longer edge.

## Extracted npn13G2 with self-heating on

The first simulation of the extracted core stopped in its operating point with "The temperature
limiting function received NaN" (tuning bench, tt, 2026-12-23). Magic's netlist gives every
npn13G2 only nx, so self-heating is on where the schematic has selft=0. With selft=0 added to those
lines the operating point converges. The fix belongs to the extraction and is open.

## Drawn core near oscillation at |A| = 3

On the extracted core at tt, Q rose from 4.16 to 6.67 at |A| = 0 and the pole at |A| = 3 came to
the axis (Q measured as -401, f0 770.7 MHz against 855.5 MHz on the schematic), in the first array
layout with B and L buses side by side (tuning bench, build/core_models.toml, 2026-12-23 15:33 UTC).
The wiring adds about 370 fF on B and 240 fF on L, mostly outside the lead resistors, and 25 to
43 fF on each follower output against the 6 to 10 fF that the schematic's wire loads assumed, so the
loop lags more than the lead cancels. Giving B and L separate array gaps cut their mutual load from 95
to 25 fF and left the rest. Two runs at |A| = 0 on copies of the extracted netlist split the causes
(16:20 to 16:35 UTC): without the wiring capacitance of B and L, f0 is 215.2 MHz and Q 6.75; without
that of the follower outputs and the fold nodes, f0 is 196.9 MHz and Q 4.88. B and L move f0, and
the follower outputs, which run through three rows and two channels of each unit column, make the
extra lag. Each follower output now runs on short Metal2 inside its row, which brings the units'
E2 load from about 30 to 17 fF and Q at |A| = 0 from 7.38 to 5.97, and costs B and L some 70 fF of
longer tracks (f0 185.9 MHz, 16:33 UTC). The rest of the fix is open: a tighter floor plan, then a
lead checked on the extracted loads.
