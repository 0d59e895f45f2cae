# Polagil

Polagil is a frequency-agile band-pass filter IP for the IF strip of a multistandard receiver, on
IHP SG13G2 with one 3.3 V supply (3.0 to 3.6 V, -40 to 85 C). A two-bit setting |A| moves the centre
frequency along f0 = (1 + |A|) x 200 MHz while Q stays at the value set by the bias ratio. It is a
current-mode class-2 agile filter: every analog block is a current conveyor (CCCII+) whose
translinear loop pairs an npn13G2 with an sg13_hv PMOS, and the class-2 feedback is built from
whole unit conveyors, 3, 8 and 15 of them for |A| = 1, 2 and 3, so that the loop gain rises as
(1 + |A|)^2. The damping rises with the setting through one Q slice per setting, which is what keeps Q
constant instead of the bandwidth.

This is the second cut, on SPICE schematics. It selects a channel at every setting and corner where
its operating point is found, and its tuning law, base frequency and input match hold at every corner.
The table below gives each row's figures, and signoff/pending lists every row that is not met.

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

Every figure comes from the schematic (the SPICE leaves with estimated wire loads), from run A:
`signoff run signoff/polagil.toml` on this machine from 10:04 to 10:42 on 2026-12-23, on the
design of this commit. "op" means the operating point was not found, so the run gave no figure.

| row | limit | tt | slow_cold | fast_hot | met | run |
|---|---|---|---|---|---|---|
| channel_typical (dB), \|A\| = 0/1/2/3 | >= 15 | 20.2 / 27.1 / 27.1 / 28.4 | | | yes | A |
| channel (dB), \|A\| = 0/1/2/3 | >= 15 | as above | 18.3 / 25.2 / 26.1 / 26.4 | op / 28.6 / 29.5 / 31.4 | no (op) | A |
| tuning_law (%), \|A\| = 1/2/3 | <= 6 | 0.15 / 0.98 / 2.22 | 0.81 / 1.93 / 3.57 | 0.45 / 0.13 / 0.26 | yes | A |
| tuning_law_mismatch (%), 16 samples | <= 6 | 20 of 48 runs op | | | no (op) | A |
| f0_base (MHz) | 160 to 240 | 205.7 | 182.7 | 230.7 | yes | A |
| q_range, \|A\| = 0/1/2/3 | 3.5 to 7 | 4.79 / 4.08 / 3.87 / 4.03 | 4.42 / 3.72 / 3.44 / 3.44 | 5.33 / 4.74 / 4.76 / 5.37 | no | A |
| step_decays, \|A\| = 0/1/2/3 | <= 0.1 | 0.0042 / 0.0023 / 0.0019 / time-out | 0.0006 / 0.0003 / 0.0001 / 0.0006 | 0.0002 / 0.0001 / 0.0004 / 0.0005 | no (time-out) | A |
| startup (dB), \|A\| = 0/3 | >= 15 | 20.4 / 28.9 | 18.4 / 28.0 | op / 31.8 | no (op) | A |
| noise (nV/rtHz), \|A\| = 3 | <= 12 | 15.8 | 14.5 | 17.0 | no | A |
| s11 (dB), worst of the four settings | >= 10 | 29.4 | 31.8 | 26.8 | yes | A |
| power (mW), \|A\| = 3 | <= 32 | time-out | | | no (time-out) | A |
| vce_stress (V), worst of the four settings | <= 1.5 | 2.67 | 2.50 | 2.61 | no | A |
| lv_stress (V), worst of the four settings | <= 1.2 | 1.25 | 1.18 | 1.18 | no | A |

The rows of the Verilog-A model, the logic and its flow are not built yet and have no figure.
The power bench did not finish; the operating point of a design deck (not kept) gives 7.30 mA from
VDD at tt, |A| = 3, which is 24.1 mW before the reference pins.

Run A took 38 minutes on this machine's 8 cores. The whole CI run (`bash .ci/run` on a clean clone of commit 87edb0b, empty HOME) took 37 minutes, from 12:15 to 12:53, and ended SIGNOFF OPEN with the planted fault caught.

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
law on its own configuration (signoff/polagil_core.toml). `make layout` draws the core into
build/layout/polagil_core.gds, which that configuration checks (DRC, LVS, extraction). The design-review runs are make targets that print their figures and
rewrite their section of doc/runs.md: `make noise-split`, `make kick-table`, `make core-dc`,
`make level-sweep`, `make rail-inject` and `make startup-settings`.

## Documents

- doc/design_review.rst: the plan's review findings, with the run that covers each
- doc/failures.md: design failures met so far, with cause and fix
- doc/runs.md: the design-review runs, with their figures, corners and times
- doc/layout.md: the drawn core, its checks and its extracted figures
- doc/unit.md: the first cut's unit conveyor figures (the second cut's unit is measured by `make unit`)
