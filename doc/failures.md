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

Second attempt: the Q slices' reference was cut from 2 I_Q to 1.75 I_Q, to lower the damping. Q rose
by only 0.05 to 0.3 (design decks at all three corners), so the damping at high settings is still set
by the lead and not by the Q slices, and the reference was put back. Third attempt: both lead
resistors 4.5% lower (XRB 14.66 um and XRL 4.19 um wide). Q is then 3.75 to 4.59 at slow_cold, 4.23
to 4.97 at tt and 4.98 to 6.18 at fast_hot (`signoff sim ... tuning --samples 0` at each corner, run
B of README.md), inside the window at every setting. A 15% cut gave 10.8 at fast_hot |A| = 3, so
the value must be held within a few percent.

## f0 at fast_hot above the limit

With C_B at 42 um and C_L at 24 um, f0 at |A| = 0 was 249.8 MHz at fast_hot. Both sides were raised
about 5%, which gives 205.7, 182.7 and 230.7 MHz at tt, slow_cold and fast_hot (run A).

## Operating point still missing in some runs

At fast_hot |A| = 0 (channel and startup benches) and in 20 of 48 mismatch samples at tt, the
operating point is still not found (run A). The default gmin of 1e-12 S was raised to 1e-10 S in the
fixture, which let |A| = 1 converge; the remaining runs are open.

In a failing mismatch sample (fast_hot |A| = 0, sample 1) the run converges with the MOS mismatch
taken out, and still fails with the mismatch of the four lv fold devices alone. Gmin stepping with
debug output stalls near 3.2e-7 S while the node voltages move by under 0.5 mV between its last
steps, and a plain Newton start gives NaN at once, so it is a numerical failure of the search and
not a missing solution. A 1e-9 S gmin, KLU, other pivot tolerances, a stronger rshunt, a smaller
gmin factor, a 1 Mohm DC path at B or L and a 200 kohm path across each fold's common gate were each
tried on that sample and none converged.

The fallback is now ngspice's transient operating point with the supplies ramped as a raised cosine
(optran in the fixture). The first setting, 20 us with a 10 us ramp, gave results that were not an
operating point: this ngspice keeps the last source factor for the analyses that follow, and the
cosine is back at zero at twice the ramp time, so AC runs saw no supply and the channel transient
started from 0 V. The ramp now ends at the stop time (10 us). With it the channel run at fast_hot
|A| = 0 gives 21.2 dB with the tone gain 0.59 dB from the AC gain, and 47 of the 48 mismatch
samples of the tuning bench at tt give a figure; one (|A| = 3, sample 2) stalled for 30 minutes in
the transient search and is now cut off by the bench's time limit. Samples that fail for good stop
on conv_in's input npn (xin.xq3) during the ramp, the device that also carries the largest VCE at
power-up.

## Tuning law in mismatch

In that run the tuning law error is under 6% in 44 of the 47 samples that ran, but sample 12 reads
11.7, 14.0 and 15.9% at |A| = 1, 2 and 3, and two more read 6.05 and 7.44%. An error of the same
size at every setting points at f0(0): at |A| = 0 INT2 alone takes every DC offset current into B
(conv_in's class-AB output, the damping folds against their sinks), because INT1 pins the DC level
of B, so INT2's bias and gm move with them. At |A| = 3 the offset is shared by sixteen units. This is
open: the offsets into B must come down against the unit's 50 uA, mostly conv_in's output, whose
DC is the difference of two copies of a 520 uA class-AB current.

## Noise

The noise split (doc/runs.md) puts 66% of the output noise at |A| = 3 in INT1 and 24% in the
feedback units, both because noise at L reaches B through the whole feedback weight. In INT1 the
largest parts are the npn mirror onto L (QD2 and QM), the Y follower and its current source. First
attempt: 0.5 kohm emitter resistors in QD2 and QM (0.1 V at 200 uA). Noise at |A| = 3 fell from
16.86 to 14.49 nV/rtHz at fast_hot and to 11.76 at slow_cold (`signoff sim` of the noise bench on a
scratch copy of the cells), but at tt |A| = 3 the operating point fell back to the transient search,
which had not finished after 13 minutes, so the change was not taken. The row stays
open at 15.7 nV/rtHz at tt and 16.9 at fast_hot.

# Design-review runs on the second cut

The entries below come from the make targets of doc/runs.md, run on 2026-12-23 on the schematic of
cells/ and spice/ as they stand at commit c31403c (the commit and time of each run are in
doc/runs.md). None is fixed yet.

## The core alone has no operating point at slow_cold, |A| = 3

The core between its port models (`make core`) finds no operating point at slow_cold |A| = 2 and 3:
gmin stepping, source stepping and the transient operating point all fail. Earlier versions of the
same bench converged at |A| = 2 (law error 1.92%) with conv_out's input returned to its own slow_cold
level (1.146 V), but not with the tt level (1.131 V) nor with the return as a behavioural source,
and no longer once the port models moved into an include file, which changes only the order of the
elements. The whole filter converges at these points (run A), so the search path of the core is
narrow rather than absent. The cause is not found yet.

## Kick at tt, |A| = 3 times out in its operating point

The kick bench at tt |A| = 3 falls back to the transient operating point and does not finish in
10 minutes (`make kick-table`), like the step bench at the same point in run A. The other
eleven kicks decay, with pole Q 3.4 to 5.4.

## INT1 sets the input noise

At |A| = 3 the input noise is 15.8 nV/rtHz at tt and 17.0 at fast_hot against 12 (`make
noise-split`). INT1 alone gives 12.8 and 13.6 nV/rtHz (66% and 64% of the power) and the feedback
units 7.7 and 8.6 (24% and 26%); every other block is under 3.5. INT1's noise reaches B multiplied by
1 + |A|, so the fix is INT1's own noise line of the budget (more units in parallel with C_L scaled,
or more current), not the output chain.

## Feedback units still deliver DC into B

Every enabled feedback unit delivers -1.2 uA net DC into B at tt (-9.1 uA at |A| = 3, -15.6 uA at
fast_hot), which the Q slices and INT1's input take up (`make core-dc`). The units now run at the
same current as INT2 (56.2 to 56.8 uA at tt), but their B sources (55.6 uA) do not match their own
npn current, so the offset is not nulled.

## L-to-B transconductance under (1 + |A|)^2

With VCMH held at its level, the L-to-B transconductance at 1 MHz over setting 0 is 2.0%, 2.7% and
3.1% under (1 + |A|)^2 at tt and up to 4.2% under at fast_hot, against 1% (`make core-dc`). With
VCMH as built it is 37% to 60% under, because at 1 MHz the rail is not an AC ground: it shows 121 to
503 ohm to an injected current (`make rail-inject`), and the X currents of up to 16 units flow
through it.

## Conductance at B grows faster than 1 + |A|

The real part of the admittance at B at the nominal f0, with L held, is 2.66, 4.73 and 7.14 times
its value at setting 0 for |A| = 1, 2 and 3 at tt, against 2, 3 and 4 within 3% (`make core-dc`).
The figure holds the loss of C_B's lead resistor, which grows with the square of the frequency, as
well as the Q slices' damping.

## Compression and HD3 at |A| = 0

A tone alone at -40 dBm is compressed by 1.55 dB at tt |A| = 0 (2.09 dB at slow_cold, 1.41 dB at
fast_hot) with HD3 at -26.4 dBc (-24.6 and -27.6 dBc), against 1 dB and -30 dBc (`make
level-sweep`). P1dB at |A| = 0 lies between -45 and -40 dBm. At |A| = 3 the budget holds at -40 dBm
at every corner (at most 0.12 dB and -49.6 dBc), but at -25 dBm the tone gain falls by 38 dB and
HD3 is -9.4 dBc, so the core leaves its linear state there.

## VCM1 is no AC ground at 1 MHz

1 mA into VCM1 at 1 MHz moves it by 463 mV at tt (449 to 489 mV over the corners), and B follows
it within 1% (`make rail-inject`). At f0 the decoupling holds it to 2 to 9 mV. How far this moves f0
and Q, which the plan's target names, is not measured by this run.

## X capacitor too large for one MIM device

Drawn as one 115 um plate, the Q conveyor's X capacitor broke the kit's limit of 5625 um2 for one MIM
device (MIM.g, KLayout DRC of the first whole core, 2026-12-23). It is now four 57.5 um units in the
schematic and the layout, with the same area and 0.1% more capacitance from the longer edge.

## Extracted npn13G2 with self-heating on

The first simulation of the extracted core stopped in its operating point with "The temperature
limiting function received NaN" (tuning bench, tt, 2026-12-23). Magic's netlist gives every
npn13G2 only nx, so self-heating is on where the schematic has selft=0. With selft=0 added to those
lines the operating point converges. Fix: the Makefile now writes the extracted core that both
configurations simulate (build/layout/polagil_core_extracted.spice) as Magic's netlist from
`signoff extract` with selft=0 on every npn13G2, and sets it as the cell's `extracted` netlist.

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

## conv_in's power-up fix broke the operating point

The 2.67 V VCE on conv_in's input npn comes from the power-up. Its bias node BASE_DRIVE carries 2 pF
fed by 20 uA and is still near 0 V when VDD reaches 3.3 V, so nothing drives RFIN, the 1 nF port
coupling holds it at 0 V, and Q3's collector rises with the supply under its cascode. Once the
followers come up, Q3 charges the 1 nF through the lv mirror, which gives the 1.25 V on the mirror
diodes. A design branch added an hv NMOS follower (200/0.45 um) that charges RFIN while VDD ramps,
its gate kicked up through 3 pF from VDD and held one replica VGS over VREF_IN, and an hv NMOS diode
(2/0.45 um) from Q3's collector to RFIN that holds its VCE near 1.1 V until Q3 has its bias. In the
stress bench at every corner and setting the worst conv_in figures fell to 1.22 V VCE and 1.03 V on
the lv devices (16:45 to 16:55 UTC, schematic), and S11 at tt went from 29.4 to 27.3 dB. But the
channel bench at tt |A| = 3 then found no operating point, so the change is not in this cut. Those
stress runs also show the next limits in INT1: its mirror npn onto L (xi1.xqm) at 2.14 V, with no
cascode, and its output npn (xi1.xq3) at 1.67 V at slow_cold. They also show the stress transient
ending with L near 2.05 V against 0.84 V at the operating point, so the core may have a second
state after power-up, and the -25 dBm burst starting at 450 ns, before RFIN has settled.

## Extracted runs hold the bench for long

The extracted core's npn13G2 run with self-heating (above), so every extracted core run falls back
to the transient operating point. At |A| = 3 and at slow_cold none finished within the core bench's
time limit (signoff run of signoff/polagil_core.toml, 17:52 UTC), and at tt |A| = 2 the law error
was 3.06% with a Q of 5.95 on the core bench.

## Extracted core: Q at |A| = 3 against the tuning law

Runs of the tuning bench (`signoff sim --samples 0 ... tuning --at acode=0,3`) on Magic's netlist
of the drawn core with selft=0, and on copies of it edited in the same way as the schematic, before
the capacitor and lead change landed (2026-12-23 20:25 to 21:20 UTC). Figures are f0 in MHz, Q at
|A| = 0 and |A| = 3, and the law error at |A| = 3.

- The drawn core as it stood (C_B 37 units, C_L 12, RB 14.66 um, RL 4.19 um), tt: f0 185.9 and
  766.0, Q 6.21 and 9.14, law 3.04%. The wiring loads B and L, so f0 at |A| = 0 sat 10% under
  the schematic's 205.6 MHz.
- C_B 33 and C_L 10 units with the same lead: f0 206.9 at tt, but Q at |A| = 3 was 153 at tt,
  26.7 at slow_cold and -28.2 at fast_hot (a growing pole), law 0.90, 2.52 and 1.29%.
- Capacitance taken out of copies by node group, tt, |A| = 3 (Q 9.14 with all of it): the unit
  follower outputs' gave Q 4.61, INT1's diode stack nodes' 4.93, INT1's follower output's 6.37,
  the Q slices' follower outputs' 7.84, the lead resistors' plate nodes' 7.69, VCM1's and
  VCMH's 8.04; B's and L's left Q at 9.56 and moved f0 to 924.9 MHz (law 6.0%).

Attempt 1, the lead (eleven RB and RL widths with C_B 33 and C_L 10, tt). Every step that brought
Q at |A| = 3 down raised f0 at |A| = 3 against |A| = 0: RB 8 um and RL 4.19 um gave Q 5.31 and
6.11 with a law error of 5.63%; 7 and 5 um, 5.08 and 5.64 with 6.56%; 6 and 6 um, 4.71 and 5.08
with 8.68%; 10 and 3.2 um, 5.52 and 7.09 with 5.46%; a lead moved onto RL (14.66 and 2.5 um) gave
Q 12.7 with 5.93%. RB 8 um and RL 4.19 um at the other corners: fast_hot Q 6.20 and 9.98, law
2.66%; slow_cold Q 4.73 and 4.75, law 7.96%. The core bench on that design (signoff run of
signoff/polagil_core.toml, 21:27 UTC) gave core_tuning_law 1.08, 3.76 and 5.81% at tt, 0.47,
2.19 and 2.81% at fast_hot and 1.72, 5.08 and 8.10% at slow_cold for |A| = 1, 2 and 3.

Attempt 2, less lag at its source: the sixteen units' follower current doubled (their E2 source,
XMP2, at l = 0.5 um), with the original lead: tt Q 6.47 and 11.6, law 5.25%; slow_cold 5.81 and
8.40, law 6.64%; fast_hot |A| = 3 gave no peak inside the bench's 50 MHz to 3 GHz sweep.

Attempt 3, the units' and INT1's follower currents doubled: slow_cold Q 5.14 and 5.47 with a law
error of 9.12%; tt and fast_hot at |A| = 3 gave no peak inside the sweep.

In all three, a lower Q at |A| = 3 came with a higher f0 there, by about one point of law error
for each 0.03 added to 1/Q, and the corners spread the lag further: at one lead, fast_hot needs
about 0.14 more on 1/Q than slow_cold. So no rppd lead meets Q at most 7 at fast_hot and the law
within 6% at slow_cold at once: rppd's resistance falls 8% at fast_hot and rises 8% at slow_cold
(ngspice op, 8 um by 1.1 um), against the lag, which grows with temperature.

Attempt 4, a lead that follows the lag: RB in silicided poly (rsil, +3100 ppm/K), 2 um by
11.4 um (44.0 ohm at tt, 39.3 at slow_cold, 45.4 at fast_hot), RL kept in rppd (21:30 to 21:45
UTC, copies as above, C_B 33 and C_L 10 units):

| RB | RL | tt Q (0, 3), law | fast_hot Q (0, 3), law | slow_cold Q (0, 3), law |
|---|---|---|---|---|
| rsil 2 x 11.4 um | rppd 4.19 um | 5.31, 6.41, 5.62% | 5.71, 7.98, 4.00% | 5.34, 7.16, 5.57% |
| rsil 2 x 11.4 um | rsil 1 x 10.8 um | 5.35, 6.55, 5.50% | 5.53, 7.16, 4.58% | 5.72, 9.58, 4.21% |
| rsil 2 x 13.1 um | rppd 4.19 um | Q(1) 3.65, Q(3) 5.11, 7.42% | Q(1) 3.90, Q(3) 6.21, 5.75% | Q(1) 3.89, Q(3) 5.54, 7.03% |
| rsil 2 x 13.1 um | rppd 6 um | Q(1) 4.20, Q(3) 7.09, 5.63% | no figure (stopped) | Q(1) 4.59, Q(3) 8.22, 5.00% |

The first row is the landed design: it holds the law within 6% at all three corners and leaves Q
at |A| = 3 at 7.98 at fast_hot and 7.16 at slow_cold, over the window's 7. More lead brings that Q
in but takes the law at tt and slow_cold past 6% (third row). What is left to try: less
capacitance on the unit follower outputs in the drawing (their 17 fF of wiring), which lowers the
lag that the lead must cancel, and with it the law error that the lead brings.

## Channel run at slow_cold |A| = 0 compressed past the 3 dB check

In the full run on the extracted core (run F, before the Q slices' current rose) the channel run at
slow_cold |A| = 0 stopped on its own check: the tone gain was 3.00 dB under the AC gain at f0, and
the startup run there 3.14 dB under. The extracted core's Q at |A| = 0 was 5.34 there against 4.60
on the schematic, and the larger swing at B compresses the tone. Fix: the bias cell's I_Q mirror
into QM at 1.1 times I_Q (XMNQM 4.4 um), which gives 10% more damping at every setting. At
slow_cold |A| = 0 the channel run then gives -2.42 dB and 21.0 dB of rejection, and Q at |A| = 3
falls under 7 at every corner (6.80 at fast_hot, 6.21 at slow_cold) while Q at |A| = 1 stays over
3.5 (3.83 at tt). A 20% rise took Q at |A| = 1 to 3.56 at tt (tuning and channel runs on copies of
the configuration, 2026-12-23 22:40 to 22:50 UTC).

## Circuit fault that broke the operating point

The planted circuit fault first halved slice 0's bias output in the bias cell, which took f0 at
|A| = 0 to 155.2 MHz at tt and 138.2 MHz at slow_cold, under the 160 MHz floor, but at fast_hot the
tuning run found no operating point (run F). signoff counts a run with no value as no catch. The
fault now doubles that output, the same slip in the other direction: f0 at |A| = 0 is 276.1, 301.5
and 248.1 MHz at tt, fast_hot and slow_cold (tuning runs on a copy of the configuration, 22:47 UTC),
all over 240 MHz.

## Start-up at slow_cold |A| = 3 not quiet before the stimulus

On the extracted core the start-up run at slow_cold |A| = 3 stops on its own check: between 2.6 and
2.8 us, after the 1 us supply ramp and before the stimulus, RFOUT swings 3.23 times the tone's
expected amplitude after its linear drift is taken out (run F), and 3.47 times with the Q slices'
current 10% higher (`signoff sim signoff/polagil.toml startup --corner slow_cold --at acode=0,3`,
ended 23:23 UTC, where |A| = 0 gave 21.3 dB). The kick at the same setting and
corner decays (pole Q 7.15, doc/runs.md), so the filter is stable about its operating point, and the
stress runs already show the core ending its power-up with L near 2.05 V against 0.84 V at the
operating point. On the schematic the same run met the row (28.8 dB, run B). The cause is the
large-signal state of the next entries.

## Setting change from |A| = 0 to 3 lands in the limit cycle

The setting-change bench (benches/hop.sp) starts from the operating point at |A| = 0 and moves the
enables to |A| = 3 with 2 ns edges at 20 ns. At every corner RFOUT swings before the stimulus, 2 us
after the change: 4.39 times the tone's expected amplitude at tt, 3.48 at slow_cold and 3.81 at
fast_hot, against the bound of 0.02 (`signoff sim signoff/polagil.toml hop --corner C --at acode=3`
on the extracted core, commit b9fa47e, ended 20:07, 20:12 and 20:41 UTC on 2026-12-24). A power-up
at |A| = 3 is quiet at tt and fast_hot (run H), so the change reaches the large-signal state that
the power-up at slow_cold reaches, while the operating point at |A| = 3 stays stable in small
signal (kick table). The cause and three attempts at a repair are in the next entry.

## Large-signal limit cycle at |A| = 2 and 3 (three attempts, open)

At |A| = 3, and at tt also at |A| = 2, the core has a second state: a steady oscillation far below f0, which ngspice's DC
solution never shows. We reproduce it from the operating point with a 0.3 mA, 5 ns current pulse
into L, then read B's peak-to-peak swing 250 to 300 ns later. All runs below are design decks on
copies of the tuning bench's run deck at commit fd03900 (extracted core with the schematics of the
bias cell, conv_in and conv_out), slow_cold |A| = 3 unless a corner is named, 2026-12-24 16:30 to 20:50 UTC. None of
these changes is in the design.

The circuit as it stands swings B by 0.547 V peak-to-peak at 228 MHz there, 0.407 V at tt |A| = 3 and
0.42 V at tt |A| = 2; at fast_hot |A| = 3 the kick decays. A 0.03 mA pulse decays and a 0.1 mA
pulse already lands in the cycle. The waveform is a relaxation rather than a sine. While L is low,
the feedback units' B sources (800 uA) charge C_B slowly; once L has risen a few VT, the sixteen
units (their emitters on the VCMH rail, so their current grows exponentially with L) pull B down in
about 0.4 ns into saturation (VCE 0.048 V). INT1's npn saturates at B's peak (0.024 V) and so do the
Q slices' npn (0.007 V), whose folds can only move their damping current by their reference. During
a 1 us power-up at slow_cold, VCM1 reaches 0.27 V at 1.0 us and 1.67 V at 2.0 us, while L rests on
its clamp (2.00 V at 1.2 us), which is the kick that starts the cycle there.

Attempt 1, headroom from the DC levels: VCMH 0.21 V lower (the bias cell's VGL resistor at 8 um)
gave the units 0.67 V VCE at the operating point, and INT1's stack resistor at 8 um gave its npn
0.81 V. The cycle stays and grows into the room: 0.620, 0.565 and 0.808 V peak-to-peak for the
lower VCMH, the higher stack and both.

Attempt 2, anti-saturation catches. With ideal catches (a current source into the node that grows
by 20 mS over 10 mV past a threshold) on B against VCMH, on INT1's stack node against VCM1 and on
every Q fold node against the Q slices' X, all at 0.35 V, the kick decays. At 0.25 V the cycle
stays (0.270 V at 374 MHz) with no npn under 0.22 V VCE, so saturation is not what sustains it. A
catch on B alone decays at 0.35 and 0.15 V and not at 0.25 V. Catches on INT1's stack or the folds
alone do not help. An ideal catch centred on B's own mean, growing as exp(-v/VT) from a few uA,
decays at 1, 3 and 10 uA at slow_cold and at 3 uA at tt, and not at 0.3 uA, nor with its centre 40 mV low, nor
when its mean follows B with 80 ns rather than 1 us. Built in devices (an npn follower from B's
mean through a matched diode, 3 uA, its collector on a rail held by a 200 uA PMOS and 8 pF) it
decays at tt |A| = 2 and 3. At slow_cold it decays only when the rail's PMOS current returns into
VCM1, which lifts VCM1 and B by 64 mV (88 mV at fast_hot); with the current shunted to VSS instead,
or with the rail as an NMOS follower from VDD, it stays at 0.25 V, because the catch drains its
collector rail under B within the first swings.

Attempt 3, damping with more range. The Q slices at 2 and 3 times their current, with emitter
resistors that keep their small-signal conductance (Q 5.10 and 5.21 at |A| = 3), still cycle at
0.393 and 0.266 V. A Q slice X node held stiff, so that the damping npn grows exponentially too,
still cycles (0.544 V). Half of the damping as an ideal resistor to an AC ground, with I_Q halved,
kills the cycle within 100 ns; a quarter of it (slices 2 and 3 at half current with 2.15 kohm
each) does not (0.361 V).

So the second state is a large-signal relaxation of the class-A loop: the units' current into B is
unbounded downward, while the damping can move by its reference only. It needs damping whose range
grows with the swing at B's trough, either a strong catch that holds B within about 5 VT of its
mean from a supply of several hundred uA, or a Q conveyor whose damping is class AB. Both change
the core's structure and its DC balance, so they are left for the next cut. The power-up passage
through the L clamp (VCM1 late) is not mended either, because a kick at the operating point starts the
same cycle.

## Q and the power-up state at the crossings of the ranges (three attempts, open)

At the crossings of the supply, temperature and passives ranges the filter leaves its window
(`make crossings`, doc/runs.md, extracted core). Cold with typical or fast transistors, Q at
|A| = 2 and 3 rises to 45 and the filter powers up oscillating; hot with typical or slow
transistors, or with slow passives, Q at |A| = 1 and 2 falls to 2 to 3.4; f0 at |A| = 0 is
248.5 MHz at ff, -40 C, 3.6 V; at ss, 85 C, |A| = 3 the power-up and the plain operating point
both end with L on its clamp (2.19 V against VCMH 1.45 V), where S21 has no band-pass peak.

Cause. Q at |A| = 3 is the small difference of a large excess lag in the loop and the lead of RB
in series with C_B, which were matched at tt, slow_cold and fast_hot, where process and temperature
move together. One factor at a time from tt, 27 C, 3.3 V (tuning bench, design configuration on the
extracted core, 2026-12-25 00:00 to 00:40 UTC), Q at |A| = 3 is 5.62; 6.70 and 4.79 with ss and ff MOS; 6.21 and 5.06 with slow
and fast HBT; 8.10 and 4.35 with fast and slow resistors;
10.13 and 3.88 with fast and slow MIM; 19.24 and 3.14 with fast and slow passives together; 11.19
at -40 C and 3.0 V. RB is rsil, 34.9, 44.0 and 52.0 ohm at -40, 27 and 85 C (ngspice op of the
device), so its lead falls in the cold, where the lag needs more of it. A resistor cannot serve
both ends: fast passives lower R and raise f0 together, so they call for more lead, while a
negative temperature coefficient would take the lead down when hot and up when cold. Every lead
also moves f0 at |A| = 3, so lead bought against the lag costs tuning-law error.

Attempt 1, a lead that does not move with temperature: RB as rppd (8.38 by 1.15 um, 44.2, 44.0
and 43.9 ohm at -40, 27 and 85 C), powerup bench at |A| = 1 and 3. Q at tt stays 5.62. At tt,
-40 C, 3.0 V, Q at |A| = 3 falls from 11.19 to 6.32, but the filter still powers up oscillating
(B 637 mV). At slow_cold Q at |A| = 1 falls to 3.39 and the law error at |A| = 3 rises to 8.13%,
both outside their limits. At ff, -40 C, 3.0 V, |A| = 3 still oscillates (Q 10.6, B 752 mV), and
ss, 85 C, |A| = 3 still has no peak.

Attempt 2, the lag at its source: the sixteen unit followers on L at twice their current (every
current-source finger on their outputs doubled), RB trimmed to 41.2 ohm for Q 5.57 at tt, tuning
bench at the nine corners. The followers turn out to be a small part of the lag: 1/Q at |A| = 3
moves by 0.005 or less at every corner where both cores ran (tt 0.178 against 0.179, tt -40 C
0.089 and 0.089, ff -40 C 0.022 and 0.020, ss MOS with fast passives -0.056 and -0.060), while
the law error at tt rises from 5.75 to 8.59% and the power at tt |A| = 3 from 24.5 to 30.3 mW.
At tt 85 C and ff MOS with slow passives, |A| = 3 then settles with L on its clamp. Doubling the
follower devices with their current gave Q 52.0 at ff -40 C and a law error of 12.6% at tt.

Attempt 3, a lead with a strong negative temperature coefficient: RB as rhigh (20 by 0.55 um),
powerup bench at |A| = 3. At tt -40 C, 3.0 V the filter powers up quiet with Q 4.62, but the law
error is 8.44% there and 6.19% at tt. With ss MOS and fast passives Q is 65 and the filter powers
up oscillating (B 618 mV), worse than with rsil, since rhigh moves 25% with the passives corner.

The attempts ran on copies of the extracted core and its schematic with only those devices
changed (design configurations under build/design, not committed), from 00:20 to 01:30 UTC on
2026-12-25. None of the three lands. The lead and the damping cannot be matched to a lag that moves with
temperature one way and with the passives the other, while each lead step moves f0. The lag must
come down severalfold at its source, in the npn and the nodes of INT1 and the units rather than in
the followers' current, and the large-signal state of core_second_state must go, before any lead
can hold Q in 3.5 to 7 at every crossing. The rows at the crossings stay pending with their
figures.

## Tuning law at tt, 85 C, |A| = 3 (mended)

From a power-up at tt, 85 C, |A| = 3, f0 stood 7.50% over 4 f0(0) with a 3.0 V supply (834.0
MHz, Q 4.44) and 6.97% with 3.6 V (880.7 MHz, Q 4.04), against 6% (the decks of rows
crossing_tt_85_3v0_law and crossing_tt_85_3v6_law, powerup bench as it stands, extracted core, on
the circuit of commit 634dcf8, run by ngspice directly, 2026-12-25 10:51 to 10:58 UTC). Before the
bench took the pulse response below, these runs gave no figure: the operating point after each
power-up failed in Newton, and ngspice's transient fallback ran past the bench's 30 minutes (06:53
to 07:23 UTC).

Cause. The lead of RB in series with C_B lifts f0 at |A| = 3 over four times f0(0) by 5.75% at tt,
27 C (run H), and heat adds about 2% at 3.0 V, as rsil rises from 44.0 to 52.0 ohm while the loop's
lag shrinks. The fifteen feedback units ran at the same 50 uA as INT2, so the law had no margin at
tt for heat, nor for mismatch.

Fix: the feedback slices' references (IB_S1 to IB_S3) at 0.92 of slice 0's, 9.2 um for 10 um in
the bias cell's PTAT mirror, in its schematic and its drawing; the core is unchanged. The choice,
from the tuning bench on the extracted core at tt (`signoff sim signoff/polagil.toml tuning
--corner tt --at acode=N`, copies of the project with that width alone changed, not committed,
2026-12-25 07:00 to 07:22 UTC), law error at |A| = 1, 2 and 3, then Q:

| change | law error (%) | Q |
|---|---|---|
| none (run H) | 0.93, 3.58, 5.75 | 3.83, 3.97, 5.62 |
| INT2's reference at 1.06 (10.6 um) | not run, 1.34, 3.34 | not run, 3.97, 5.61 |
| feedback references at 0.94 | 1.16, 1.01, 2.84 | 3.83, 3.98, 5.45 |
| feedback references at 0.92 | 1.91, 0.11, 2.02 | 3.83, 3.98, 5.60 |

INT2's reference moves f0(0) as well: f0(3) 0.16% up with the law 2.4% lower puts f0(0) about 2.5%
up, which would take fast_hot's 229.4 MHz to about 235 MHz, 2% under the limit, so the feedback
side was trimmed instead. At 0.94, slow_cold gave 0.67 and 3.03% at |A| = 1 and 3 with Q 4.04
and 6.22. With 0.92 the power-up at tt, 85 C, |A| = 3 gives 3.62% at 3.0 V (804.4 MHz, Q 4.46)
and 3.27% at 3.6 V (850.2 MHz, Q 4.08) in run J of README.md; the law at ss, 85 C, 3.0 V, |A| = 2
falls from 6.35 to 2.67%, and Q at ff, 85 C, 3.0 V, |A| = 3 from 7.63 to
7.55 (powerup bench, extracted core, 2026-12-25 07:22 to 08:46 UTC). The core's own configuration
passes with it (core_tuning_law 2.26%, DRC and LVS of the bias cell, 07:24 UTC).

The bench. At tt, 85 C the operating point after a power-up fails in Newton at setting 0, with
or without the power-up's last point as nodesets, and at setting 3 with nodesets; the plain one
reached the state only at setting 3 with 3.0 V. ngspice's transient fallback (4 us at 2 ns) took
minutes per try and ended with VCM1 at 0 V, a whole VCM1 from the state. The powerup bench now
tries the nodesets first and the plain operating point second, with a short transient fallback
for a settled state (an oscillating one keeps the long one), and where neither equals a state that
holds within 10 mV over the window, takes S21 from the response to a 10 mV pulse from the source at
that state, over 200 ns at a 7 ps step. Both methods ran at tt, 85 C, 3.0 V, |A| = 3 with the
trim: f0 804.5 and 804.4 MHz, Q 4.45 and 4.46, law error 3.70 and 3.62%. A 50 ps Gear step read f0
2.0% low there, and a tank at 850 MHz 2.3% low (by hand); the known-answer case runs a tank at
900 MHz. At a 10 ps step, on the span's own grid, the transient at 3.6 V ended with a last step
6e-22 s short, ngspice stopped on a step too small, and the spoiled last points took the reading to
843.3 MHz and Q 3.35 against 850.2 and 4.08 at 7 ps; the CI run of commit bd33feb failed on it,
and a span 5 ps longer printed back as 2.7e-06 and changed nothing.
Figures read at 10 ps before that, 6.70 and 6.08% for the circuit before the trim, are void.
