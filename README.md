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
in DRC and LVS. It selects a channel at every setting and corner, its tuning law, base frequency, Q,
step response, start-up, input match and power hold at every corner they name. A kick from its
operating point decayed at every setting and corner (doc/runs.md, run before the last 4.5% change of
the lead resistors, and at tt |A| = 3 after it). The table below gives each row's figures, and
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

The figures of signoff/polagil.toml come from run B: `signoff run signoff/polagil.toml` on a clean
clone of commit 0dcd9d6, from 17:15 to 17:45 UTC on 2026-12-23. They are simulated on the
schematic (the SPICE leaves with estimated wire loads). The drawn core is not yet simulated in that
configuration: on its extraction the loop lags more than on the schematic (doc/layout.md).

| row | limit | tt | slow_cold | fast_hot | met | netlist, run |
|---|---|---|---|---|---|---|
| channel_typical (dB), \|A\| = 0/1/2/3 | >= 15 | 19.8 / 26.9 / 27.9 / 29.7 | | | yes | schematic, B |
| channel (dB), \|A\| = 0/1/2/3 | >= 15 | as above | 18.1 / 25.0 / 26.9 / 28.5 | 21.2 / 28.0 / 30.5 / 32.7 | yes | schematic, B |
| tuning_law (%), \|A\| = 1/2/3 | <= 6 | 0.10 / 0.84 / 1.84 | 0.78 / 1.79 / 3.19 | 0.21 / 0.01 / 0.20 | yes | schematic, B |
| tuning_law_mismatch (%), 16 samples, \|A\| = 1 to 3 | <= 6 | 37 of 48 runs within 6%, 9 over (worst 14.2), 2 no value | | | no | schematic, B |
| f0_base (MHz) | 160 to 240 | 205.6 | 182.8 | 229.8 | yes | schematic, B |
| q_range, \|A\| = 0/1/2/3 | 3.5 to 7 | 4.99 / 4.36 / 4.24 / 4.58 | 4.60 / 3.97 / 3.77 / 3.88 | 5.31 / 5.07 / 5.25 / 6.19 | yes | schematic, B |
| step_decays, \|A\| = 0/1/2/3 | <= 0.1 | 0.0042 / 0.0019 / 0.0017 / 0.0017 | 0.0006 / 0.0003 / 0.0001 / 0.0004 | 0.0002 / 0.0001 / 0.0004 / 0.0005 | yes | schematic, B |
| startup (dB), \|A\| = 0/3 | >= 15 | 20.2 / 30.3 | 18.2 / 28.8 | 21.4 / 33.1 | yes | schematic, B |
| noise (nV/rtHz), \|A\| = 3 | <= 12 | 15.7 | 14.4 | 16.9 | no | schematic, B |
| s11 (dB), worst of the four settings | >= 10 | 29.4 | 31.8 | 26.7 | yes | schematic, B |
| power (mW), \|A\| = 3 | <= 32 | 24.2 | | | yes | schematic, B |
| vce_stress (V), worst of the four settings | <= 1.5 | 2.67 | 2.50 | 2.61 | no | schematic, B |
| lv_stress (V), worst of the four settings | <= 1.2 | 1.25 | 1.18 | 1.18 | no | schematic, B |
| core_tuning_law (%), \|A\| = 1/2/3 | <= 6 | 0.65 / 3.06 / none | none | 0.31 / 1.81 / none | no | extracted core, bias schematic, C |

The Q figures are signed, and every one is positive, so the filter is stable at every setting and
corner on the schematic. The rows of the Verilog-A model, the logic and its flow are not built yet
and have no figure. core_tuning_law is judged by signoff/polagil_core.toml on the extracted core
with the bias cell's schematic (run C, below). The extracted npn13G2 run with self-heating because
the extraction drops selft=0 (signoff/pending), and "none" means no figure within the bench's time
limit. On the schematic the same row held at 2.94%
worst before the integrating capacitors were split into MIM units.

The drawn core (doc/layout.md) is 441 um by 437 um. It passes the kit's KLayout DRC with no error and
matches its schematic in LVS (198 devices, 82 nets), and the planted layout fault is caught by LVS.

Run B took 30.5 minutes on this machine's 8 cores. Run C is the whole CI run (`bash .ci/run` on a
clean clone of commit ef36c29, with an empty HOME), started at 18:02 UTC; it took 30 minutes 49
seconds as measured by `time`. Its polagil.toml run gave the figures of run B again and ended
SIGNOFF OPEN with the planted fault caught. Its polagil_core.toml run passed DRC, LVS, extraction
and the layout fault, and ended SIGNOFF FAIL because the pending list lacked the core row's
schematic item. That item was added, and the whole CI was run again on a clean clone of commit 353c934 with an empty
HOME (run D, 29 minutes 17 seconds by `time`). It passed its 86 tests and ended SIGNOFF OPEN on
both configurations, with the planted circuit fault and the layout fault caught, and exit status 0.

## Commands

The project needs ngspice 45, Tcl (tclsh with tcllib), make, patch, Magic, netgen, KLayout and the
IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges the design. Only a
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
(Magic's netlist from `signoff extract`, with selft=0 on every npn13G2 as in the schematic). The design-review runs are make targets that print their figures and
rewrite their section of doc/runs.md: `make noise-split`, `make kick-table`, `make core-dc`,
`make level-sweep`, `make rail-inject` and `make startup-settings`.

## Documents

- doc/design_review.rst: the plan's review findings, with the run that covers each
- doc/failures.md: design failures met so far, with cause and fix
- doc/runs.md: the design-review runs, with their figures, corners and times
- doc/layout.md: the drawn core and bias cell, their checks and the extracted core's figures
- doc/unit.md: the unit conveyor's figures at three corners (`make unit`)
