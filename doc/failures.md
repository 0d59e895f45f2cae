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
