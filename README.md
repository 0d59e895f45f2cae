# Polagil

Polagil is a frequency-agile band-pass filter IP for the IF strip of a multistandard receiver, on
IHP SG13G2 with one 3.3 V supply (3.0 to 3.6 V, -40 to 85 C). A two-bit setting |A| moves the centre
frequency along f0 = (1 + |A|) x 200 MHz while Q stays at the value set by the bias ratio. It is a
current-mode class-2 agile filter: every analog block is a current conveyor (CCCII+) whose
translinear loop pairs an npn13G2 with an sg13_hv PMOS, and the class-2 feedback is built from
whole unit conveyors, 3, 8 and 15 of them for |A| = 1, 2 and 3, so that the loop gain rises as
(1 + |A|)^2. The damping rises with the setting through one Q slice per setting, which is what keeps Q
constant instead of the bandwidth.

This is the second cut. Its leaves are SPICE schematics, and its core is also drawn in Magic, clean
in DRC and LVS. From its DC operating point it selects a channel at every setting at tt, slow_cold
and fast_hot, and its tuning law, base frequency, Q, step response, input match and power hold at
every corner they name. At |A| = 3 it also has a second, oscillating state. At slow_cold |A| = 3
it powers up oscillating, and a change from |A| = 0 to 3 in operation leaves it oscillating at tt,
slow_cold and fast_hot. At the crossings of the supply, temperature and passives ranges it leaves
its window. Cold, with typical or fast transistors, Q at |A| = 2 and 3 rises over 7, up to 43 at
ff, -40 C, 3.0 V, and the filter powers up oscillating at |A| = 3 (and at |A| = 2 at ff, 3.0 V,
with a 0.5 us supply ramp). Hot, with typical or slow
transistors, Q at |A| = 1 and 2 falls under 3.5, down to 2.4 at ss, 85 C, 3.6 V, and at ss, 85 C,
|A| = 3 it powers up with L on its clamp and passes no band. At ff, 85 C, 3.0 V, Q at |A| = 3 is
7.55. f0 at |A| = 0 is 248.5 MHz at ff, -40 C, 3.6 V, over its 240 MHz. The tuning law holds at
tt, 85 C, |A| = 3 with either supply (3.62% at 3.0 V, 3.27% at 3.6 V), since the feedback units
run at 0.92 of INT2's current; with ff MOS and slow passives at 85 C, 3.6 V it misses by 8.49%.
With the passives against the transistors, Q runs from 2.0 (ff MOS, slow passives, 85 C, |A| = 2)
to 27.6 (ss MOS, fast passives, -40 C, where |A| = 2 and 3 power up oscillating). The table below gives each row's figures, and
signoff/pending lists every row that is not met.

## Block diagram

```
RFIN -(50 ohm, 1 nF)-> [polagil_conv_in: X is RFIN, four quarter Z outputs, (1 + |A|)/4 into B]
                                         |
            +----------------------------v--------------------------------------------+
            |  node B ==(C_B 2.9 pF + 23 ohm lead)== VCM1                             |
            |   B --Y--> [INT1: two-unit follower, npn into a diode stack, mirror] --> L |
            |  node L ==(C_L 0.95 pF + 80 ohm lead)== VCMH, clamped near VCMH          |
            |   L --Y--> [INT2: one unit, X on VCMH] ----------------------------> B   |
            |   L --Y--> [conv_fb: 3, 5 and 7 units, one slice per setting] ------> B  |
            |   B --Y--> [conv_q: 4 Q slices on a shared X, damping fold] --------> B  |
            |                                         [output fold] --band-pass--> OUT  |
            +-------------------------------------------------------------|-----------+
                                                                          v
                              [polagil_conv_out: R_L 160 ohm, 50-ohm X] -(1 nF)-> RFOUT (50 ohm)
IPTAT, IQ --> [polagil_bias: PTAT and I_Q mirrors, VCM1 and VCMH followers, VREF_IN tap]
EN0..EN2 (thermometer, 1.2 V) --> conv_in, slice biases of conv_fb and conv_q
```

The leaf cells are hand-written SPICE subcircuits in cells/, one block a file. The composite blocks
(polagil_conv_fb, polagil_conv_q, polagil_core and polagil) are SPICE above them in spice/.
Every unit of INT2 and the feedback slices is the same cell with its own slice bias, so the loop
gain steps as (1 + |A|)^2 exactly.

| pin | function |
|---|---|
| RFIN, RFOUT | 50-ohm ports at their reference level, AC-coupled through 1 nF in the fixture |
| IPTAT | 50 uA at 27 C, PTAT, pushed in by the testbench |
| IQ | 10 uA at 27 C, PTAT; sets the Q slices' current |
| EN0, EN1, EN2 | thermometer code of \|A\| at 1.08 to 1.2 V (EN0 for \|A\| >= 1) |
| VDD, VSS | 3.0 to 3.6 V |

## Results

The figures come from run J, the whole CI run (`bash .ci/run`) on a clean clone of commit 9bc1538
with an empty HOME, from 10:07 to 11:19 UTC on 2026-12-25, with the feedback slices' references at
0.92 of INT2's (doc/failures.md). Run H, on commit b0b3669 before that trim, gave the earlier
figures, which are in the history of this file. signoff/polagil.toml simulates the drawn core from
its extraction (Magic's netlist with selft=0 on each npn13G2, doc/layout.md) in every bench, with
the schematics of the bias cell, conv_in and conv_out. signoff/polagil_core.toml judges the
extracted core with the extracted bias cell.

| row | limit | tt | slow_cold | fast_hot | met | netlist, run |
|---|---|---|---|---|---|---|
| channel_typical (dB), \|A\| = 0/1/2/3 | >= 15 | 22.3 / 26.9 / 28.3 / 34.5 | | | yes | extracted core, J |
| channel (dB), \|A\| = 0/1/2/3 | >= 15 | as above | 20.8 / 28.4 / 31.6 / 33.9 | 23.8 / 27.5 / 27.2 / 36.1 | yes | extracted core, J |
| tuning_law (%), \|A\| = 1/2/3 | <= 6 | 1.91 / 0.11 / 2.02 | 1.44 / 0.43 / 2.08 | 2.31 / 0.67 / 0.48 | yes | extracted core, J |
| tuning_law_mismatch (%), 16 samples, \|A\| = 1 to 3 | <= 6 | 36 of 48 runs within 6%, 9 over (worst 9.48, sample 6, \|A\| = 2), 3 no value | | | no | extracted core, J |
| f0_base (MHz) | 160 to 240 | 207.2 | 186.0 | 229.4 | yes | extracted core, J |
| q_range, \|A\| = 0/1/2/3 | 3.5 to 7 | 4.85 / 3.83 / 3.99 / 5.60 | 4.87 / 4.04 / 4.34 / 6.21 | 5.18 / 4.09 / 4.42 / 6.75 | yes | extracted core, J |
| step_decays, \|A\| = 0/1/2/3 | <= 0.1 | 0.0045 / 0.0002 / 0.0019 / 0.0003 | 0.0006 / 0.0003 / 0.0002 / 0.0001 | 0.0003 / 0.0001 / 0.0005 / 0.0006 | yes | extracted core, J |
| startup (dB), \|A\| = 0/3 | >= 15 | 22.7 / 34.9 | 21.3 / none | 24.2 / 36.4 | no | extracted core, J |
| hop (dB), \|A\| = 0 to 3 | >= 15 | none | none | none | no | extracted core, J |
| startup_settings (dB), \|A\| = 0/1/2/3 | >= 15 | | 21.3 / 28.7 / 32.1 / none | | no | extracted core, J |
| noise (nV/rtHz), \|A\| = 3 | <= 12 | 14.0 | 12.9 | 15.0 | no | extracted core, J |
| s11 (dB), worst of the four settings | >= 10 | 29.4 | 31.8 | 26.8 | yes | extracted core, J |
| power (mW), \|A\| = 3 | <= 32 | 23.8 | | | yes | extracted core, J |
| vce_stress (V), worst of the four settings | <= 1.5 | 2.67 | 2.50 | 2.60 | no | extracted core, J |
| lv_stress (V), worst of the four settings | <= 1.2 | 1.25 | 1.18 | 1.18 | no | extracted core, J |
| core_tuning_law (%), \|A\| = 1/2/3 | <= 6 | 1.88 / 0.18 / 2.09 | 1.48 / 0.40 / 2.03 | 2.26 / 0.58 / 0.56 | yes | extracted core and bias cell, J |

The tone at f0 and the blocker at 3 f0 are each -40 dBm available from the 50-ohm source. At -30 dBm
each the channel row fails at ss, 3.6 V, -40 C, |A| = 0, where the tone comes out 8.67 dB under the
AC gain against 2.22 dB at -40 dBm (`signoff sim signoff/polagil.toml channel --corner slow_cold
--at acode=0 --at vdd=3.6`, with and without `--at tone_emf=20m`, commit fd03900, 21:20 to 21:30 UTC
on 2026-12-24).

The Q figures are signed, and every one is positive, so the filter is stable in small signal at
every setting at these three corners. Kicks of 10 mV for 100 ps at the source decay at every setting
and corner on the extracted core too (`make kick-table`, doc/runs.md, before the Q slices' current
rose by 10%). It is not stable in large signal. A 0.3 mA, 5 ns pulse into L from the operating
point leaves it oscillating near 228 MHz at slow_cold |A| = 3 (B 0.55 V peak-to-peak), and also at
tt |A| = 3 and 2, while fast_hot |A| = 3 decays (design decks of doc/failures.md). The same state
stops the start-up runs at slow_cold |A| = 3 and the setting-change runs at tt and slow_cold on
their idle check, so those runs have no figure; at fast_hot the setting-change run stops on a step
too small 0.33 us into its power-up (run J). Three repair attempts are recorded in doc/failures.md,
and none is in the design. In mismatch 3 of the 48 runs gave no value (all at |A| = 3, cut off in
the transient operating point search). The rows of the Verilog-A model, the logic and its flow are
not built yet and have no figure. Everything that is not met stands in signoff/pending.

The rows at the crossings of the ranges are the project's own, in signoff/polagil.toml and, for
the passives against the transistors, signoff/polagil_crossings.toml. Each holds the settings where
the filter failed there before the feedback references' trim, and run J runs each one. The law
rows at tt, 85 C, |A| = 3 (3.62% with a 3.0 V supply and 3.27% with 3.6 V) and at ss, 85 C,
3.0 V, |A| = 2 (2.67%) are met; every other one is unmet, and signoff/pending gives its figure from
run J. Before the trim the same bench read 7.50 and 6.97% at tt, 85 C, |A| = 3 (on the circuit of
commit 634dcf8, 2026-12-25, 10:51 to 10:58 UTC), and the ss, 85 C law was 6.35%
(doc/failures.md). At tt, 85 C no operating point equals the state that the power-up reaches, so
the power-up bench reads S21 there from the response to a 10 mV pulse at that state; at tt, 85 C,
3.0 V, |A| = 3 the two methods agree within 0.1 MHz and 0.01 in Q. The table of every setting at
every crossing in doc/runs.md (`make crossings`) is of commit 35fe725, before the trim, and was not
run again. Three recorded repair attempts (doc/failures.md) did not bring Q into 3.5 to 7 at the
crossings, and none is in the design.

The drawn core (doc/layout.md) measures 193,190 um2 and the drawn bias cell 206,190 um2. Both pass
the kit's KLayout DRC with no error and match their schematics in LVS, and the planted layout fault
is caught by LVS. The planted circuit fault (slice 0's bias output at twice its width) takes f0 at
|A| = 0 over 240 MHz, and f0_base catches it.

Run J took 71 minutes 30 seconds on this machine's 8 cores, as measured by `time`, against an aim
of 30 minutes. Most of it is the start-up and power-up benches at |A| = 3 on the extracted core.
It passed its 107 tests, ended SIGNOFF OPEN on signoff/polagil.toml and
signoff/polagil_crossings.toml and SIGNOFF PASS on signoff/polagil_core.toml, with both planted
faults caught, and make check finished without error. Run H took 50 minutes 16 seconds. The earlier schematic results (runs B to D) are in the history of this file.

The rows hop and startup_settings came after run H. Before run J their figures came from single
`signoff sim` runs of commit b9fa47e on the extracted core, from 19:29 to 21:27 UTC on 2026-12-24, while other
jobs shared the machine (signoff/pending names each run). That start-up bench runs the power-up at
a 1 ns step limit and only the idle check and the measured window at the fine step, which a
Verilog-A step bound holds (benches/step_bound.va), and it stops at the stimulus when the idle check
fails. It gave the six startup runs of run H to the digit, and an idle ratio of 3.45 at slow_cold
|A| = 3 against run H's 3.47. The runs took these times under that load:

| bench | tt | slow_cold | fast_hot | cut-off |
|---|---|---|---|---|
| startup, \|A\| = 0 | 7.0 min | 6.2 min | 7.4 min | 40 min |
| startup, \|A\| = 1/2 | | 12.7 / 17.7 min | | 40 min |
| startup, \|A\| = 3 | 24.0 min | 18.6 min, stopped at the idle check | 26.6 min | 40 min |
| hop, \|A\| = 0 to 3, stopped at the idle check | 29.7 min | 23.9 min | 33.4 min | 70 min |

Run H's bench took 19.9 min at tt |A| = 0 and 57.3 min at fast_hot |A| = 3 in the same conditions.
The runs at |A| = 3 still take more than half of their cut-off under such a load, because most of
their time is the fine step itself, about 80,000 points at fast_hot.

## Commands

The project needs ngspice 45, OpenVAF, Tcl (tclsh with tcllib), make, patch, Magic, netgen, KLayout
and the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges the design. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is
on signoff/pending, and that is the expected verdict while rows stay pending.

Main job, the whole filter selecting a channel at tt at all four settings:

    make channel

Tests, the project's own tests and the whole sign-off run on every configuration in signoff/:

    make check

`bash .ci/run` installs the apt packages it needs, prints signoff/pending and runs `make check`.
`make unit` prints the unit conveyor figures at three corners, and `make core` the core's tuning
law on its own configuration (signoff/polagil_core.toml). `make layout` draws the core and the
bias cell into build/layout/polagil_core.gds and polagil_bias.gds, which that configuration
checks (DRC, LVS, extraction), and writes the extracted core that both configurations simulate
(Magic's netlist from `signoff extract`, with selft=0 on every npn13G2 as in the schematic).
`make step-bound` compiles benches/step_bound.va with OpenVAF into build/osdi/, the step bound that
the start-up, setting-change and power-up benches load: ngspice holds one step limit for a whole
transient, so their power-up or settling runs at a 1 ns limit (0.5 ns in the power-up bench) and
only the idle check and the measured windows at the fine step. `make test`, `make sim`,
`make signoff`, `make startup-settings` and `make crossings` build it first; run it once before
calling `signoff sim` on those benches by hand. The design-review runs are make targets that print
their figures and rewrite their section of doc/runs.md: `make noise-split`, `make kick-table`,
`make core-dc`, `make level-sweep`, `make rail-inject`, `make startup-settings` and
`make crossings`. The last runs the power-up bench at every setting at the crossings of the supply,
temperature and passives ranges and at the three corners, about an hour on eight cores.

## Documents

- doc/design_review.rst: the plan's review findings, with the run that covers each
- doc/failures.md: design failures met so far, with cause and fix
- doc/runs.md: the design-review runs, with their figures, corners and times
- doc/layout.md: the drawn core and bias cell, their checks and the extracted core's figures
- doc/unit.md: the unit conveyor's figures at three corners (`make unit`)
