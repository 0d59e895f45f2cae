# Design review runs

These are the runs that the design review asks for beyond the sign-off rows, each made by a make
target that writes its own section here through scripts/runs.tcl. Each section says whether its
figures come from the schematic (the SPICE leaves with estimated wire loads) or from the extracted
core with the other blocks' schematics, and names the design commit
and the times at which its runs ended. A run that gave no figure is listed under its table. The
targets are re-run on each new cut of the circuit, and the sections are rewritten in place.

<!-- run noise -->
## Noise by block at \|A\| = 3

Input-referred noise density at f0 of setting 3, by block: each block's share of the output noise
over the gain from the source EMF, and its percent of the output noise power. Made by
`make noise-split` (`signoff sim signoff/polagil.toml noise_split --corner C --at acode=3`, one
.noise point with every device's contribution, grouped by scripts/noise_split.tcl) on the
schematic, commit c31403c, 2026-12-23 15:25 to 2026-12-23 15:25 UTC. The blocks are the instance groups xdut.xin, xdut.xcore.xi1,
xdut.xcore.xi2 with xsb0 and xmb0, xdut.xcore.xfb, xdut.xcore.xq, the rest of xdut.xcore,
xdut.xout and xdut.xbias. The limit is 12 nV/rtHz.

| block | tt nV/rtHz | tt % | fast_hot nV/rtHz | fast_hot % |
|---|---|---|---|---|
| source (50 ohm) | 0.91 | 0.33 | 0.995 | 0.34 |
| conv_in | 1.89 | 1.4 | 2.11 | 1.5 |
| INT1 | 12.8 | 66 | 13.6 | 64 |
| INT2 with its B source | 2 | 1.6 | 2.25 | 1.8 |
| feedback units | 7.69 | 24 | 8.63 | 26 |
| Q slices | 1.62 | 1 | 1.5 | 0.78 |
| core lead resistors and L clamp | 3.28 | 4.3 | 3.42 | 4.1 |
| conv_out with R_L | 2.19 | 1.9 | 1.93 | 1.3 |
| polagil_bias | 0.0728 | 0.0021 | 0.0775 | 0.0021 |
| load and enable resistors | 0.772 | 0.24 | 0.696 | 0.17 |
| total | 15.8 | 100 | 17 | 100 |
| f0 (MHz) | 840.8 |  | 925.2 |  |
<!-- end noise -->

<!-- run kick -->
## Kick at every setting and corner

Ringing of RFOUT after a 10 mV, 100 ps kick of the source EMF with no signal, from
`make kick-table` (`signoff sim signoff/polagil.toml kick --corner C --at acode=N`) on the
extracted core with the other blocks' schematics, commit c594086 (the core as drawn at commit 932b04e,
before the Q slices' current rose by 10%), 2026-12-23 22:18 to 2026-12-23 22:29 UTC. The rate sigma is the slope of the log swing over the
half-cycles fitted, negative for a decaying mode, and the pole Q has its sign (negative for a
growing mode).

| corner | \|A\| | sigma (1/us) | ring (MHz) | pole Q | half-cycles | mode |
|---|---|---|---|---|---|---|
| tt | 0 | -122 | 205.8 | 5.34 | 15 | decays |
| tt | 1 | -318 | 417.6 | 4.16 | 12 | decays |
| tt | 2 | -466 | 645.0 | 4.38 | 13 | decays |
| tt | 3 | -432 | 877.8 | 6.41 | 19 | decays |
| slow_cold | 0 | -110 | 185.9 | 5.33 | 16 | decays |
| slow_cold | 1 | -272 | 378.1 | 4.4 | 13 | decays |
| slow_cold | 2 | -382 | 581.4 | 4.8 | 14 | decays |
| slow_cold | 3 | -347 | 787.8 | 7.15 | 21 | decays |
| fast_hot | 0 | -127 | 229.0 | 5.69 | 17 | decays |
| fast_hot | 1 | -328 | 461.4 | 4.45 | 13 | decays |
| fast_hot | 2 | -456 | 708.6 | 4.9 | 15 | decays |
| fast_hot | 3 | -378 | 955.6 | 7.96 | 24 | decays |
<!-- end kick -->
<!-- run core_dc -->
## Unit currents, DC balance and the L-to-B transconductance

The core alone between its port models (benches/core_ports.sp), from `make core-dc`
(`signoff sim signoff/polagil.toml core_dc --corner C --at acode=N`) on the schematic, commit c31403c,
2026-12-23 15:44 to 2026-12-23 15:46 UTC. Currents are the DC collector currents of INT2's and each enabled feedback unit's
output npn, and the net DC current that each block delivers into B (INT2 and the feedback units
with their B sources, conv_in from its port model, the Q slices and INT1's input as the rest).
The L clamp's current flows from L to VCMH. The L-to-B transconductance is the current into B,
held at its level, per volt on L at 1 MHz, over the same at setting 0 in the same run, against
(1 + \|A\|)^2 within 1%. It is given with VCMH as built and with VCMH held at its level.

| corner | \|A\| | INT2 (uA) | feedback units (uA) | INT2 net into B (uA) | feedback net into B (uA) | conv_in into B (uA) | Q and INT1 into B (uA) | L clamp (uA) | L-to-B ratio | error (%) | ratio, VCMH held | error, VCMH held (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 56.78 | 56.78 to 56.78 | -1.21 | -3.63 | 0.57 | 4.28 | -2.6e-05 | 2.531 | -36.72 | 3.921 | -1.98 |
| tt | 2 | 56.38 | 56.38 to 56.38 | -0.81 | -6.48 | 0.86 | 6.43 | -2.6e-05 | 4.396 | -51.16 | 8.758 | -2.68 |
| tt | 3 | 56.18 | 56.18 to 56.18 | -0.61 | -9.13 | 1.14 | 8.60 | -2.6e-05 | 6.456 | -59.65 | 15.51 | -3.07 |
| slow_cold | 1 | 42.89 | 42.89 to 42.89 | -0.39 | -1.18 | 0.57 | 1.01 | -2.6e-05 | 2.489 | -37.78 | 3.964 | -0.90 |
| slow_cold | 2 | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| slow_cold | 3 | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| fast_hot | 1 | 69.3 | 69.3 to 69.3 | -2.07 | -6.22 | 0.57 | 7.72 | -2.4e-05 | 2.555 | -36.13 | 3.89 | -2.76 |
| fast_hot | 2 | 68.61 | 68.61 to 68.61 | -1.38 | -11.06 | 0.86 | 11.59 | -2.4e-05 | 4.457 | -50.48 | 8.665 | -3.72 |
| fast_hot | 3 | 68.26 | 68.26 to 68.26 | -1.04 | -15.56 | 1.14 | 15.46 | -2.4e-05 | 6.556 | -59.02 | 15.32 | -4.24 |

Runs that gave no figure:

- slow_cold acode = 2 (2026-12-23 15:45 UTC): Error: Transient op failed, timestep too small
- slow_cold acode = 3 (2026-12-23 15:46 UTC): Error: Transient op failed, timestep too small
<!-- end core_dc -->
<!-- run damping -->
## Conductance at B against the setting

The real part of the admittance at B at the setting's nominal f0, (1 + \|A\|) x 200 MHz, with L
held at its level, over the same at setting 0 and 200 MHz in the same run, against 1 + \|A\|
within 3%. It holds the Q slices' damping, the output conductance of every conveyor on B and the
loss of C_B's lead resistor, which grows with the square of the frequency. From the runs of
`make core-dc` on the schematic, commit c31403c, 2026-12-23 15:44 to 2026-12-23 15:46 UTC.

| corner | \|A\| | G_B (mS) | over setting 0 | error (%) |
|---|---|---|---|---|
| tt | 1 | 2.394 | 2.661 | 33.0 |
| tt | 2 | 4.256 | 4.731 | 57.7 |
| tt | 3 | 6.424 | 7.141 | 78.5 |
| slow_cold | 1 | 2.743 | 2.728 | 36.4 |
| slow_cold | 2 | no value | no value | no value |
| slow_cold | 3 | no value | no value | no value |
| fast_hot | 1 | 2.089 | 2.578 | 28.9 |
| fast_hot | 2 | 3.646 | 4.5 | 50.0 |
| fast_hot | 3 | 5.475 | 6.757 | 68.9 |

Runs that gave no figure:

- slow_cold acode = 2 (2026-12-23 15:45 UTC): Error: Transient op failed, timestep too small
- slow_cold acode = 3 (2026-12-23 15:46 UTC): Error: Transient op failed, timestep too small
<!-- end damping -->

<!-- run rail -->
## Injection into the core rails

1 mA of AC current into VCM1, VCMH and VGL in turn, at 1 MHz and at the setting's nominal f0,
(1 + \|A\|) x 200 MHz, with the ripple in mV on the rail itself and at B. The core sits alone
between its port models (benches/core_ports.sp) with its bias from polagil_bias, from `make
rail-inject` (`signoff sim signoff/polagil.toml rail_inject --corner C --at acode=N`) on the
schematic, commit b1f3b58, 2026-12-23 15:51 to 2026-12-23 15:56 UTC. The analysis is small-signal, so a figure is the rail's or
B's transimpedance in ohms, and a ripple larger than the rail's headroom only says that the node
is not held at that frequency.

| corner | \|A\| | VCM1 at 1 MHz | B at 1 MHz | VCM1 at f0 | B at f0 | VCMH at 1 MHz | B at 1 MHz | VCMH at f0 | B at f0 | VGL at 1 MHz | B at 1 MHz | VGL at f0 | B at f0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 463 | 466 | 7.77 | 11.5 | 503 | 0.782 | 7.73 | 4.38 | 1.41e+04 | 35.9 | 936 | 26.6 |
| tt | 3 | 463 | 466 | 1.99 | 3.98 | 121 | 0.119 | 1.93 | 4.27 | 1.39e+04 | 28.2 | 197 | 15.9 |
| slow_cold | 0 | 489 | 494 | 6.98 | 6.97 | 527 | 0.819 | 7.02 | 2.8 | 1.54e+04 | 38.7 | 950 | 19 |
| slow_cold | 3 | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| fast_hot | 0 | 449 | 452 | 8.79 | 12.1 | 491 | 0.778 | 8.7 | 3.36 | 1.28e+04 | 33.1 | 913 | 17.8 |
| fast_hot | 3 | 449 | 452 | 2.22 | 3.85 | 116 | 0.124 | 2.21 | 3.5 | 1.27e+04 | 26.5 | 192 | 11 |

Runs that gave no figure:

- slow_cold acode = 3 (2026-12-23 15:55 UTC): Error: Transient op failed, timestep too small
<!-- end rail -->

<!-- run level -->
## Tone level sweep

A tone alone at f0 of the setting (from the AC peak of the same run), at the available power of
the 50-ohm source, from `make level-sweep` (`signoff sim signoff/polagil.toml level --corner C
--at acode=N --at level_dbm=P`, 20 periods after 150 ns, bins taken by scripts/tone_level.tcl) on
the schematic, commit c0b985e, 2026-12-23 15:45 to 2026-12-23 16:11 UTC. The tone gain is RFOUT over the source EMF at f0; the
compression is the AC gain at f0 over it, and HD3 is RFOUT's 3 f0 bin over its f0 bin. The budget
is at most 1 dB of compression and -30 dBc at -40 dBm.

| corner | \|A\| | level (dBm) | tone gain (dB) | compression (dB) | HD3 (dBc) |
|---|---|---|---|---|---|
| tt | 0 | -60 | -10.24 | -0.08 | -39.1 |
| tt | 0 | -55 | -10.29 | -0.02 | -42.1 |
| tt | 0 | -50 | -10.38 | 0.06 | -39.9 |
| tt | 0 | -45 | -10.70 | 0.39 | -32.9 |
| tt | 0 | -40 | -11.86 | 1.55 | -26.4 |
| tt | 0 | -35 | -14.08 | 3.77 | -22.4 |
| tt | 0 | -30 | -16.98 | 6.66 | -20.3 |
| tt | 0 | -25 | -21.75 | 11.44 | -21.8 |
| tt | 3 | -60 | -4.87 | -0.00 | -50.8 |
| tt | 3 | -55 | -4.88 | 0.00 | -55.9 |
| tt | 3 | -50 | -4.88 | 0.01 | -61.6 |
| tt | 3 | -45 | -4.89 | 0.02 | -70.6 |
| tt | 3 | -40 | -4.93 | 0.06 | -64.2 |
| tt | 3 | -35 | -5.18 | 0.30 | -54.8 |
| tt | 3 | -30 | -6.72 | 1.85 | -38.8 |
| tt | 3 | -25 | -42.83 | 37.96 | -9.4 |
| slow_cold | 0 | -40 | -12.63 | 2.09 | -24.6 |
| slow_cold | 3 | -40 | -6.04 | 0.12 | -49.6 |
| fast_hot | 0 | -40 | -11.52 | 1.41 | -27.6 |
| fast_hot | 3 | -40 | -3.33 | 0.05 | -55.5 |
<!-- end level -->

<!-- run startup -->
## Start-up at settings 1 and 2

The startup bench (supplies and references ramped from zero, the channel stimulus at 2.8 us,
rejection over 1 us from 3 us, RFOUT quiet before the stimulus and the tone gain within 3 dB of
the AC gain) at settings 1 and 2, from `make startup-settings` (`signoff sim
signoff/polagil.toml startup --corner C --at acode=1,2`) on the schematic, commit fc6e36a,
2026-12-23 16:27 to 2026-12-23 16:52 UTC. The row's limit is 15 dB.

| corner | \|A\| | idle ratio | tone gain error (dB) | rejection (dB) |
|---|---|---|---|---|
| tt | 1 | 1.5e-05 | -0.34 | 27.3 |
| tt | 2 | 1.5e-05 | -0.24 | 27.9 |
| slow_cold | 1 | 0.0012 | -0.48 | 25.4 |
| slow_cold | 2 | 0.0011 | -0.29 | 26.6 |
| fast_hot | 1 | 1.4e-06 | -0.34 | 28.7 |
| fast_hot | 2 | 8.9e-07 | -0.24 | 30.0 |
<!-- end startup -->
<!-- run core -->
## Core tuning law

The core alone, driven at B from a current source with conv_in's output admittance and loaded at
OUT with conv_out's input (benches/core_ports.sp), its bias from polagil_bias, from `make core`
(`signoff sim signoff/polagil_core.toml core --corner C`, settings 1 to 3) on the schematic,
commit c0b985e, 2026-12-23 16:19 to 2026-12-23 16:20 UTC. f0 is the peak of OUT, Q has the sign of the resonance, and the law error
is \|f0(\|A\|)/f0(0)/(1 + \|A\|) - 1\|, at most 6%.

| corner | \|A\| | f0 (MHz) | f0(0) (MHz) | Q | law error (%) |
|---|---|---|---|---|---|
| tt | 1 | 411.9 | 205.6 | 4.08 | 0.18 |
| tt | 2 | 623.4 | 205.6 | 3.86 | 1.07 |
| tt | 3 | 841.8 | 205.6 | 4.03 | 2.36 |
| slow_cold | 1 | 368.9 | 183.0 | 3.71 | 0.77 |
| slow_cold | 2 | no value | no value | no value | no value |
| slow_cold | 3 | no value | no value | no value | no value |
| fast_hot | 1 | 459.1 | 230.4 | 4.74 | 0.39 |
| fast_hot | 2 | 691.1 | 230.4 | 4.76 | 0.03 |
| fast_hot | 3 | 925.3 | 230.4 | 5.38 | 0.39 |

Runs that gave no figure:

- slow_cold acode = 2 (2026-12-23 16:20 UTC): Error: Transient op failed, timestep too small
- slow_cold acode = 3 (2026-12-23 16:20 UTC): Error: Transient op failed, timestep too small
<!-- end core -->

<!-- run ports -->
## Port blocks seen from the core

conv_in's output at B, held at VCM1, and conv_out's input, each fitted as a resistor in parallel
with a capacitor at the setting's nominal f0, with conv_in's net DC current into B and conv_out's
input level. These are the port models of benches/core_ports.sp. From `make ports` (`signoff sim
signoff/polagil.toml ports --corner C --at acode=N`) on the schematic, commit 83ffbe8, 2026-12-23 16:50 to 2026-12-23 16:50 UTC.

| corner | \|A\| | conv_in R (kohm) | conv_in C (fF) | conv_in DC into B (uA) | conv_out R (ohm) | conv_out C (fF) | conv_out input (V) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 2388 | 50.1 | 0.28 | 368.2 | 47.4 | 1.131 |
| tt | 1 | 1400 | 51.2 | 0.57 | 369 | 46.8 | 1.131 |
| tt | 2 | 718.6 | 52.5 | 0.86 | 370.3 | 47.1 | 1.131 |
| tt | 3 | 349 | 53.7 | 1.14 | 372 | 47.7 | 1.131 |
| slow_cold | 0 | 2492 | 53.8 | 0.12 | 383 | 47.7 | 1.145 |
| slow_cold | 1 | 1029 | 55.4 | 0.25 | 384 | 47.7 | 1.145 |
| slow_cold | 2 | 444.7 | 57.1 | 0.38 | 385.6 | 48.2 | 1.145 |
| slow_cold | 3 | 216 | 58.8 | 0.50 | 387.7 | 49 | 1.145 |
| fast_hot | 0 | 1826 | 47.1 | 0.35 | 353.5 | 46.4 | 1.093 |
| fast_hot | 1 | 957.1 | 48.1 | 0.70 | 354.1 | 45.9 | 1.093 |
| fast_hot | 2 | 560 | 49.4 | 1.05 | 355.1 | 46.2 | 1.093 |
| fast_hot | 3 | 299 | 50.6 | 1.40 | 356.5 | 46.7 | 1.093 |
<!-- end ports -->

<!-- run crossings -->
## Power-up tuning at the crossings

The powerup bench (supply, references and enables ramped from zero over 0.5 us, B's swing over
the last 300 ns of 2.5 us, then AC of S21 from the operating point that equals the state reached)
at settings 0 to 3, at the crossings and at the three corners, from `make crossings` (`signoff sim
signoff/polagil.toml powerup --corner C --at acode=0,1,2,3 --at law=1 --at temp=T --at vdd=V
--at vdd_dig=D`, and signoff/polagil_crossings.toml for the passives against the transistors) on
the extracted core, commit 35fe725, 2026-12-25 00:18 to 2026-12-25 02:29 UTC. HBT follows the MOS corner. The enables are driven
at 1.08 V with a 3.0 V supply and 1.2 V with 3.6 V. Q is signed, and the law error compares f0
with f0 at setting 0 from its own power-up. The specification asks for Q from 3.5 to 7, f0 at
setting 0 from 160 to 240 MHz and a law error of at most 6%, and the bench's own bound on B's
swing is 1 mV.

| MOS | passives | temp (C) | VDD (V) | \|A\| | B swing (mV) | f0 (MHz) | Q | law error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | typical | -40 | 3.0 | 0 | 0.0024 | 206.8 | 5.58 | 0.00 |
| tt | typical | -40 | 3.0 | 1 | 0.00234 | 418.4 | 5 | 1.18 |
| tt | typical | -40 | 3.0 | 2 | 0.00229 | 637.7 | 6.08 | 2.79 |
| tt | typical | -40 | 3.0 | 3 | 658 | 854.5 | 11.2 | 3.31 |
| tt | typical | -40 | 3.6 | 0 | 0.00221 | 222.7 | 5.66 | 0.00 |
| tt | typical | -40 | 3.6 | 1 | 0.00215 | 446.6 | 4.82 | 0.26 |
| tt | typical | -40 | 3.6 | 2 | 0.00211 | 679.5 | 5.53 | 1.70 |
| tt | typical | -40 | 3.6 | 3 | no value | no value | no value | no value |
| tt | typical | 27 | 3.3 | 0 | 0.00198 | 207.2 | 4.85 | 0.00 |
| tt | typical | 27 | 3.3 | 1 | 0.00197 | 418.2 | 3.83 | 0.93 |
| tt | typical | 27 | 3.3 | 2 | 0.00196 | 643.8 | 3.97 | 3.58 |
| tt | typical | 27 | 3.3 | 3 | 0.00194 | 876.4 | 5.62 | 5.75 |
| tt | typical | 85 | 3.0 | 0 | no value | no value | no value | no value |
| tt | typical | 85 | 3.0 | 1 | no value | no value | no value | no value |
| tt | typical | 85 | 3.0 | 2 | no value | no value | no value | no value |
| tt | typical | 85 | 3.0 | 3 | no value | no value | no value | no value |
| tt | typical | 85 | 3.6 | 0 | no value | no value | no value | no value |
| tt | typical | 85 | 3.6 | 1 | no value | no value | no value | no value |
| tt | typical | 85 | 3.6 | 2 | no value | no value | no value | no value |
| tt | typical | 85 | 3.6 | 3 | no value | no value | no value | no value |
| ss | wcs | -40 | 3.0 | 0 | 0.00467 | 186.0 | 4.87 | 0.00 |
| ss | wcs | -40 | 3.0 | 1 | 0.00591 | 377.4 | 4.05 | 1.45 |
| ss | wcs | -40 | 3.0 | 2 | 0.00658 | 579.8 | 4.34 | 3.90 |
| ss | wcs | -40 | 3.0 | 3 | 546 | 787.1 | 6.21 | 5.78 |
| ss | wcs | 85 | 3.0 | 0 | 0.00972 | 171.9 | 3.77 | 0.00 |
| ss | wcs | 85 | 3.0 | 1 | 0.00976 | 351.7 | 2.8 | 2.29 |
| ss | wcs | 85 | 3.0 | 2 | 0.0107 | 548.5 | 2.54 | 6.35 |
| ss | wcs | 85 | 3.0 | 3 | no value | no value | no value | no value |
| ss | wcs | 85 | 3.6 | 0 | no value | no value | no value | no value |
| ss | wcs | 85 | 3.6 | 1 | no value | no value | no value | no value |
| ss | wcs | 85 | 3.6 | 2 | no value | no value | no value | no value |
| ss | wcs | 85 | 3.6 | 3 | no value | no value | no value | no value |
| ss | bcs | -40 | 3.0 | 0 | 0.000603 | 213.3 | 7.62 | 0.00 |
| ss | bcs | -40 | 3.0 | 1 | 0.000579 | 429.9 | 9.54 | 0.77 |
| ss | bcs | -40 | 3.0 | 2 | 569 | 644.4 | 30.4 | 0.71 |
| ss | bcs | -40 | 3.0 | 3 | no value | no value | no value | no value |
| ff | wcs | 85 | 3.6 | 0 | no value | no value | no value | no value |
| ff | wcs | 85 | 3.6 | 1 | no value | no value | no value | no value |
| ff | wcs | 85 | 3.6 | 2 | no value | no value | no value | no value |
| ff | wcs | 85 | 3.6 | 3 | no value | no value | no value | no value |
| ff | bcs | -40 | 3.0 | 0 | 0.000542 | 230.6 | 6.59 | 0.00 |
| ff | bcs | -40 | 3.0 | 1 | 0.000518 | 464.8 | 6.59 | 0.77 |
| ff | bcs | -40 | 3.0 | 2 | 708 | 701.5 | 9.96 | 1.40 |
| ff | bcs | -40 | 3.0 | 3 | 770 | 927.9 | 45 | 0.59 |
| ff | bcs | -40 | 3.6 | 0 | 0.00048 | 248.5 | 6.77 | 0.00 |
| ff | bcs | -40 | 3.6 | 1 | 0.000463 | 496.3 | 6.39 | 0.15 |
| ff | bcs | -40 | 3.6 | 2 | 0.000451 | 747.6 | 8.88 | 0.27 |
| ff | bcs | -40 | 3.6 | 3 | 762 | 989.4 | 26.2 | 0.47 |
| ff | bcs | 85 | 3.0 | 0 | 0.000581 | 216.5 | 5.11 | 0.00 |
| ff | bcs | 85 | 3.0 | 1 | 0.00056 | 437.9 | 4.2 | 1.10 |
| ff | bcs | 85 | 3.0 | 2 | 0.000539 | 672.1 | 4.69 | 3.45 |
| ff | bcs | 85 | 3.0 | 3 | 0.000534 | 906.7 | 7.63 | 4.68 |
| ff | bcs | 85 | 3.6 | 0 | 0.000503 | 229.4 | 5.18 | 0.00 |
| ff | bcs | 85 | 3.6 | 1 | 0.000481 | 461.0 | 4.09 | 0.48 |
| ff | bcs | 85 | 3.6 | 2 | 0.000457 | 707.2 | 4.41 | 2.75 |
| ff | bcs | 85 | 3.6 | 3 | 0.000449 | 955.1 | 6.8 | 4.09 |

Runs that gave no figure:

- ff_wcs acode = 0 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:10 UTC): no q printed
- ff_wcs acode = 1 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:15 UTC): no q printed
- ff_wcs acode = 2 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:15 UTC): no q printed
- ff_wcs acode = 3 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:10 UTC): no q printed
- slow_cold acode = 3 temp = 85 vdd = 3 vdd_dig = 1.08 (2026-12-25 01:14 UTC): peak: no peak inside the sweep
- slow_cold acode = 0 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:10 UTC): no q printed
- slow_cold acode = 1 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:15 UTC): no q printed
- slow_cold acode = 2 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:15 UTC): no q printed
- slow_cold acode = 3 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:09 UTC): peak: no peak inside the sweep
- ss_bcs acode = 3 law = 1 temp = -40 vdd = 3 vdd_dig = 1.08 (2026-12-25 02:29 UTC): no q printed
- tt acode = 3 law = 1 temp = -40 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:04 UTC): no q printed
- tt acode = 0 law = 1 temp = 85 vdd = 3 vdd_dig = 1.08 (2026-12-25 02:10 UTC): no q printed
- tt acode = 1 law = 1 temp = 85 vdd = 3 vdd_dig = 1.08 (2026-12-25 02:14 UTC): no q printed
- tt acode = 2 law = 1 temp = 85 vdd = 3 vdd_dig = 1.08 (2026-12-25 02:15 UTC): no q printed
- tt acode = 3 law = 1 temp = 85 vdd = 3 vdd_dig = 1.08 (2026-12-25 02:09 UTC): no q printed
- tt acode = 0 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:10 UTC): no q printed
- tt acode = 1 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:14 UTC): no q printed
- tt acode = 2 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:15 UTC): no q printed
- tt acode = 3 law = 1 temp = 85 vdd = 3.6 vdd_dig = 1.2 (2026-12-25 02:09 UTC): no q printed
<!-- end crossings -->
