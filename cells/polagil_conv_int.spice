* Polagil unit conveyor: PMOS follower from Y, npn from X to Z
.subckt polagil_conv_int Y X Z PB VDD VSS

* Y follower
* 100 uA at 32 um keeps its pole well above 800 MHz
XM2 VSS Y E2 E2 sg13_hv_pmos w=32u l=0.45u ng=4 m=1 as=6.8p ad=6.8p ps=41.7u pd=41.7u
* 4x the slice's PB diode
XMP2 E2 PB VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 as=6.8p ad=6.8p ps=41.7u pd=41.7u

* output npn
* X sits on a rail, so Z carries the npn's whole signal current with no mirror in the path.
* The loop's DC sets it to the current that the unit's B source gives (46 or 50 uA).
XQ3 Z E2 X VSS npn13G2 Nx=1 selft=0

* wire loads
XCW2 E2 VSS cparasitic c=6f
XCWZ Z VSS cparasitic c=5f
.ends polagil_conv_int
