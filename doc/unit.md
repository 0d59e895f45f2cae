# Unit conveyor

The unit conveyor (polagil_conv_int) is the block that INT2 and the fifteen feedback units are made
of. Y drives a 32 um hv PMOS follower at 100 uA, whose source is the base of one npn13G2. The npn's
emitter is X and its collector is Z, so Z carries the unit's whole signal current with no mirror in
the path. In the filter X sits on the VCMH rail and the loop's DC sets the collector to the 50 uA of
the unit's B source.

The `unit` bench holds X on a 1.07 V rail and Z at 1.5 V, finds the Y voltage at which Z carries
50 uA, and runs AC from there. R_X0 is the inverse of the Y-to-X transconductance at 1 MHz. The Y-to-Z
phase is taken against the 1 MHz value, and Z/X compares the collector current with the X current.
`make unit` runs it at the three corners through `signoff sim` on the schematic.

| corner | R_X0 (ohm) | VT/I at 50 uA (ohm) | Y-to-Z phase, 200 MHz (deg) | Y-to-Z phase, 800 MHz (deg) | Z/X gain, 800 MHz | Z/X phase, 800 MHz (deg) |
|---|---|---|---|---|---|---|
| tt | 573.3 | 517 | -2.84 | -10.31 | 0.9988 | -0.89 |
| slow_cold | 459.3 | 402 | -3.28 | -11.67 | 0.9988 | -0.80 |
| fast_hot | 675.2 | 618 | -2.53 | -9.27 | 0.9991 | -0.91 |

Run: `make unit`, 2026-12-23 at 15:30 UTC, schematic.

R_X0 sits 9 to 14% above the npn's own VT/I, the rest being the PMOS follower in series with the
base. The bench holds the collector current, not the bias, so R_X0 follows absolute temperature here;
in the filter the PTAT references hold VT/I near 517 ohm at every corner. Almost all of the lag at
800 MHz is in the Y follower and the npn's input: the Z/X transfer lags by under 1 degree, because
the collector is the output with nothing between it and B. The lead in series with C_B and C_L is
sized against the roughly 10 degrees at 800 MHz that the table shows.
