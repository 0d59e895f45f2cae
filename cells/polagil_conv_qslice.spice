* Polagil Q slice: transconductor from B with damping and output copies
.subckt polagil_conv_qslice Y X ZD ZO NB PB VDD VSS

* Y follower, four times the reference
XM2 VSS Y E2 E2 sg13_hv_pmos w=64u l=0.45u ng=8 m=1 as=12.2p ad=12.2p ps=75.1u pd=75.1u
XMP2 E2 PB VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 as=6.8p ad=6.8p ps=41.7u pd=41.7u

* output pair
XQ3 ZD E2 X VSS npn13G2 Nx=1 selft=0
XQ3B ZO E2 X VSS npn13G2 Nx=1 selft=0
* X is shared by the slices and held at AC ground by a capacitor. Each slice sinks twice
* its reference there, so each npn carries the reference exactly, whatever the other slices do.
XMS X NB VSS VSS sg13_hv_nmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
.ends polagil_conv_qslice
