* Polagil feedback conveyor: slices of 3, 5 and 7 unit conveyors from L to B
.subckt polagil_conv_fb Y X Z1 ZW IB1 IB2 IB3 EN0 EN1 EN2 VDD VSS

* slice 1, 3 units, on for |A| >= 1
XSB1 IB1 EN0 PB1 VDD VSS polagil_slice_bias
* Each unit brings its own B source (46 uA, twice its slice's reference) from its slice PB line,
* so its DC into B nulls.
XU1_1 Y X Z1 PB1 VDD VSS polagil_conv_int
XMB1_1 Z1 PB1 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU1_2 Y X ZW PB1 VDD VSS polagil_conv_int
XMB1_2 ZW PB1 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU1_3 Y X ZW PB1 VDD VSS polagil_conv_int
XMB1_3 ZW PB1 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u

* slice 2, 5 units, on for |A| >= 2
XSB2 IB2 EN1 PB2 VDD VSS polagil_slice_bias
XU2_1 Y X Z1 PB2 VDD VSS polagil_conv_int
XMB2_1 Z1 PB2 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU2_2 Y X ZW PB2 VDD VSS polagil_conv_int
XMB2_2 ZW PB2 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU2_3 Y X ZW PB2 VDD VSS polagil_conv_int
XMB2_3 ZW PB2 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU2_4 Y X ZW PB2 VDD VSS polagil_conv_int
XMB2_4 ZW PB2 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU2_5 Y X ZW PB2 VDD VSS polagil_conv_int
XMB2_5 ZW PB2 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u

* slice 3, 7 units, on for |A| >= 3
XSB3 IB3 EN2 PB3 VDD VSS polagil_slice_bias
XU3_1 Y X Z1 PB3 VDD VSS polagil_conv_int
XMB3_1 Z1 PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU3_2 Y X ZW PB3 VDD VSS polagil_conv_int
XMB3_2 ZW PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU3_3 Y X ZW PB3 VDD VSS polagil_conv_int
XMB3_3 ZW PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU3_4 Y X ZW PB3 VDD VSS polagil_conv_int
XMB3_4 ZW PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU3_5 Y X ZW PB3 VDD VSS polagil_conv_int
XMB3_5 ZW PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU3_6 Y X ZW PB3 VDD VSS polagil_conv_int
XMB3_6 ZW PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
XU3_7 Y X ZW PB3 VDD VSS polagil_conv_int
XMB3_7 ZW PB3 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
.ends polagil_conv_fb
