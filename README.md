# Polagil

Polagil is a frequency-agile band-pass filter IP for the IF strip of a multistandard receiver, on
IHP SG13G2 with one 3.3 V supply (3.0 to 3.6 V, -40 to 85 C). A two-bit setting |A| moves the centre
frequency along f0 = (1 + |A|) x 200 MHz while Q stays at the value set by the bias ratio. It is a
current-mode class-2 agile filter: every analog block is a current conveyor (CCCII+) whose
translinear loop pairs an npn13G2 with an sg13_hv PMOS, and the class-2 feedback is built from
whole unit conveyors, 3, 8 and 15 of them for |A| = 1, 2 and 3, so that the loop gain rises as
(1 + |A|)^2. The damping rises with the setting through one Q slice per setting, which is what keeps Q
constant instead of the bandwidth.

This is a first cut on schematics. It selects a channel at some settings and corners but not yet at
all of them; the table below says which, and signoff/pending lists every row that is not met.

## Block diagram

```
RFIN -(50 ohm, 1 nF)-> [polagil_conv_in: X is RFIN, four quarter Z outputs, 1 + |A| into B]
                                         |
                    +--------------------v----------------------------------------+
                    |  node B ==(1.0 pF + 90 ohm)== VCM_CORE                       |
                    |   B --Y--> [INT1: conv_int, X on VCM_CORE] --ZN + zneg--> L  |
                    |  node L ==(0.25 pF + 100 ohm)== VCM_CORE                     |
                    |   L --Y--> [INT2: conv_int + zpos, X on VCM_HI] ---------> B |
                    |   L --Y--> [conv_fb: 15 units + zpos, slices 3/5/7] ------> B |
                    |   B --Y--> [conv_q: 4 slices, ZP damps B] --band-pass--> OUT |
                    +--------------------------------------------------|----------+
                                                                       v
                              [polagil_conv_out: R_L 150 ohm, 50-ohm X] -(1 nF)-> RFOUT (50 ohm)
IPTAT, IQ --> [polagil_bias: PTAT fan-out, VCM_CORE (OTA), VCM_HI (npn follower), VCP, port taps]
EN0..EN2 (thermometer, 1.2 V) --> conv_in, conv_fb, conv_q
```

The leaf cells are xschem schematics in cells/. The composite blocks (polagil_conv_fb,
polagil_conv_q, polagil_core and polagil) are SPICE above them in spice/.

| pin | function |
|---|---|
| RFIN, RFOUT | 50-ohm ports at their reference level, AC-coupled through 1 nF in the fixture |
| IPTAT | 50 uA at 27 C, PTAT, pushed in by the testbench |
| IQ | 10 uA at 27 C, PTAT; sets the Q slices' current |
| EN0, EN1, EN2 | thermometer code of \|A\| at 1.08 to 1.2 V (EN0 for \|A\| >= 1) |
| VDD, VSS | 3.0 to 3.6 V |

## Results

Every figure comes from the schematic (xschem netlists with estimated wire loads), with the
sign-off command's own deck assembly. Runs: **A** is `make signoff` (`signoff run` on
signoff/polagil.toml) stopped after the channel, tuning and step benches; **B** is `signoff sim` of
one bench at every corner (match, noise, power, vcm_stability, stress at fast_hot); **C** is the
whole CI run (`bash .ci/run` on a clean clone of this commit's parent).
"op" means the operating point did not converge, so the row is not measured there.

| row | limit | tt | slow_cold | fast_hot | met | run |
|---|---|---|---|---|---|---|
| channel_typical (dB), \|A\| = 0/1/2/3 | >= 15 | 13.2 / -23.0 / 32.0 / 18.6 | | | no | A |
| channel (dB), \|A\| = 0/1/2/3 | >= 15 | as above | 11.4 / -21.8 / op / 24.8 | 15.0 / -10.6 / 4.6 / 22.4 | no | A |
| tuning_law (%), \|A\| = 1/2/3 | <= 6 | 7.2 / 14.7 / 22.1 | 5.2 / op / op | 11.9 / 20.7 / 28.4 | no | C |
| tuning_law_mismatch (%), 16 samples at tt | <= 6 | 8 of 48 runs op; some runs print 50, 66.7 or 75 (suspect, see signoff/pending); others up to 14.9 | | | no | A, C |
| f0_base (MHz) | 160 to 240 | 227.5 | 209.1 | 264.0 | no | C |
| q_range, \|A\| = 0/1/2/3 | 3.5 to 7 | 7.47 / 7.34 / 3.32 / 2.37 | 6.53 / 8.35 / op / op | 8.74 / 7.18 / 3.34 / 2.39 | no | C |
| step_decays, \|A\| = 0/1/2/3 | <= 0.1 | 0.020 / 0.74 / 1.05 / 0.88 | 0.023 / 0.74 / 0.37 / 0.33 | 0.019 / 0.95 / 0.46 / 0.41 | no | C |
| startup (dB), \|A\| = 0/3 | >= 15 | 13.8 / 9.1 | 12.0 / 31.3 | 16.1 / 27.3 | no | C |
| noise (nV/rtHz), \|A\| = 3 | <= 12 | 30.0 | op | 35.1 | no | B |
| s11 (dB) | >= 10 | 16.1 to 16.2 | 15.5, 15.5, op, op | 16.9 to 17.0 | no (op) | B |
| power (mW), \|A\| = 3 | <= 32 | 25.5 | | | yes | B |
| vce_stress (V) | <= 1.5 | | | 2.59 / 2.58 / 2.57 / 2.54 | no | B |
| lv_stress (V) | <= 1.2 | | | 2.34 / 2.33 / 2.33 / 2.32 | no | B |
| vcm_phase_margin (deg), \|A\| = 0, 3 | >= 45 | 84.5, 84.7 | 83.6 to 85.4 over the three corners | | yes | B |
| vcm_settling, \|A\| = 0, 3 | <= 0.1 | 0.0097 to 0.0109 over the three corners | | | yes | B |
| vcmhi_settling, \|A\| = 0, 3 | <= 0.1 | 0 to 6e-5 over the three corners | | | yes | B |

The rows of the Verilog-A model, the logic and its flow are not built yet and have no figure.

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, run C) took 43 minutes on this
machine's 8 cores, from 01:05 to 01:48, and ended SIGNOFF OPEN with the planted fault caught. That is
over the 30-minute aim: the three startup runs at |A| = 3 took about 23 minutes each, and the tuning
bench runs 60 simulations, 48 of them mismatch samples.

## Commands

The project needs ngspice 45, xschem, Tcl (tclsh with tcllib), make, patch and the
IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges the design. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is
on signoff/pending, and that is the expected verdict while rows stay pending.

Main job, the whole filter selecting a channel at tt at all four settings:

    make channel

Tests, the project's own tests and the whole sign-off run on every configuration in signoff/:

    make check

`bash .ci/run` installs the apt packages it needs, prints signoff/pending and runs `make check`.
`make unit` prints the unit conveyor and node-loading figures at three corners (doc/unit.md).

## Documents

- doc/design_review.rst: the plan's review findings, with the run that covers each
- doc/failures.md: design failures met so far, with cause and fix
- doc/unit.md: unit conveyor R_X, Z/X transfer and node loading
