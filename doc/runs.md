# Design review runs

These are the runs that the design review asks for beyond the sign-off rows, each made by a make
target that writes its own section here through scripts/runs.tcl. Every figure comes from the
schematic (the SPICE leaves with estimated wire loads) and names the design commit and the time of
its runs. A run that gave no figure is listed under its table. The targets are re-run on each new
cut of the circuit, and the sections are rewritten in place.

<!-- run noise -->
## Noise by block at \|A\| = 3

Input-referred noise density at f0 of setting 3, by block: each block's share of the output noise
over the gain from the source EMF, and its percent of the output noise power. Made by
`make noise-split` (`signoff sim signoff/polagil.toml noise_split --corner C --at acode=3`, one
.noise point with every device's contribution, grouped by scripts/noise_split.tcl) on the
schematic, commit 0fe4aaf, 2026-12-23 15:21 to 2026-12-23 15:21 UTC. The blocks are the instance groups xdut.xin, xdut.xcore.xi1,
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