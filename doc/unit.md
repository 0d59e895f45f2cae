# Unit conveyor and node loading

These figures size the integration capacitors and show how far the unit conveyor is from an ideal
CCCII at the filter's frequencies. They come from the schematic netlists, run with
`make unit` (benches `unit` and `loading` through `signoff sim`, one corner at a time).

The `unit` bench drives Y of one INT2-type unit (polagil_conv_int with its polagil_conv_zpos stage)
with X held on VCM_HI and Z held at the B level, after finding the Y voltage that gives zero X
current. R_X0 is taken at 1 MHz; the Z/X figures compare the Z+ current with the X current.

| corner | R_X0 (ohm) | Z/X gain, 200 MHz | Z/X phase, 200 MHz (deg) | Z/X gain, 800 MHz | Z/X phase, 800 MHz (deg) |
|---|---|---|---|---|---|
| tt | 418.9 | 0.823 | -5.87 | 0.815 | -11.29 |
| slow_cold | 470.3 | 0.835 | -6.49 | 0.824 | -12.37 |
| fast_hot | 396.7 | 0.821 | -5.23 | 0.815 | -10.14 |

R_X0 is 400 to 470 ohm, above VT/2I0 (260 ohm), because the PMOS half of each unit adds much less
transconductance than the npn half. The Z/X gain of about 0.82 is the lv mirror's loss under its
cascode; it is the same in every Z+ stage, so it cancels in the tuning ratios.

The `loading` bench holds B and L with voltage sources, runs the core at |A| = 0 and reads the
capacitance of each node at 200 MHz, less the drawn capacitor (1.0 pF on B, 0.25 pF on L). The
figure is the imaginary part of the node admittance over omega, so it includes the reactive part of
the conveyors' own transconductance as well as device and wire capacitance.

| corner | B loading (fF) | L loading (fF) |
|---|---|---|
| tt | 111.5 | 262.7 |
| slow_cold | not measured: the operating point of the held core did not converge | |
| fast_hot | 44.7 | 213.5 |

L carries the Y inputs of sixteen units, so its loading is as large as its drawn capacitor. This
is one reason the tuning law falls short at high settings (doc/failures.md).
