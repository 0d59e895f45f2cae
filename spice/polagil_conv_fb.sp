* Feedback conveyor: 15 unit conveyors in slices of 3, 5 and 7 from L to B
.subckt polagil_conv_fb Y X Z1 ZW IB EN0 EN1 EN2 VCP VDD VSS

* slice current reference, 12.5 uA/um
XMN0 IB IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* slice 1: 3 units, on for |A| >= 1
XMS1 PD1 IB SW1 VSS sg13_hv_nmos w=3u l=1u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSW1 SW1 EN0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1 PD1 PD1 VDD VDD sg13_hv_pmos w=3u l=1u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMU1_1 IB1_1 PD1 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1_1 Y X ZN1_1 ZP1_1 IB1_1 VDD VSS polagil_conv_int
XZ1_1 ZN1_1 ZP1_1 Z1 VCP VDD VSS polagil_conv_zpos
XMU1_2 IB1_2 PD1 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1_2 Y X ZN1_2 ZP1_2 IB1_2 VDD VSS polagil_conv_int
XZ1_2 ZN1_2 ZP1_2 ZW VCP VDD VSS polagil_conv_zpos
XMU1_3 IB1_3 PD1 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1_3 Y X ZN1_3 ZP1_3 IB1_3 VDD VSS polagil_conv_int
XZ1_3 ZN1_3 ZP1_3 ZW VCP VDD VSS polagil_conv_zpos

* slice 2: 5 units, on for |A| >= 2
XMS2 PD2 IB SW2 VSS sg13_hv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XSW2 SW2 EN1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 PD2 PD2 VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMU2_1 IB2_1 PD2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_1 Y X ZN2_1 ZP2_1 IB2_1 VDD VSS polagil_conv_int
XZ2_1 ZN2_1 ZP2_1 Z1 VCP VDD VSS polagil_conv_zpos
XMU2_2 IB2_2 PD2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_2 Y X ZN2_2 ZP2_2 IB2_2 VDD VSS polagil_conv_int
XZ2_2 ZN2_2 ZP2_2 ZW VCP VDD VSS polagil_conv_zpos
XMU2_3 IB2_3 PD2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_3 Y X ZN2_3 ZP2_3 IB2_3 VDD VSS polagil_conv_int
XZ2_3 ZN2_3 ZP2_3 ZW VCP VDD VSS polagil_conv_zpos
XMU2_4 IB2_4 PD2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_4 Y X ZN2_4 ZP2_4 IB2_4 VDD VSS polagil_conv_int
XZ2_4 ZN2_4 ZP2_4 ZW VCP VDD VSS polagil_conv_zpos
XMU2_5 IB2_5 PD2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_5 Y X ZN2_5 ZP2_5 IB2_5 VDD VSS polagil_conv_int
XZ2_5 ZN2_5 ZP2_5 ZW VCP VDD VSS polagil_conv_zpos

* slice 3: 7 units, on for |A| >= 3
XMS3 PD3 IB SW3 VSS sg13_hv_nmos w=7u l=1u ng=1 m=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XSW3 SW3 EN2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD3 PD3 PD3 VDD VDD sg13_hv_pmos w=7u l=1u ng=1 m=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XMU3_1 IB3_1 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_1 Y X ZN3_1 ZP3_1 IB3_1 VDD VSS polagil_conv_int
XZ3_1 ZN3_1 ZP3_1 Z1 VCP VDD VSS polagil_conv_zpos
XMU3_2 IB3_2 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_2 Y X ZN3_2 ZP3_2 IB3_2 VDD VSS polagil_conv_int
XZ3_2 ZN3_2 ZP3_2 ZW VCP VDD VSS polagil_conv_zpos
XMU3_3 IB3_3 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_3 Y X ZN3_3 ZP3_3 IB3_3 VDD VSS polagil_conv_int
XZ3_3 ZN3_3 ZP3_3 ZW VCP VDD VSS polagil_conv_zpos
XMU3_4 IB3_4 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_4 Y X ZN3_4 ZP3_4 IB3_4 VDD VSS polagil_conv_int
XZ3_4 ZN3_4 ZP3_4 ZW VCP VDD VSS polagil_conv_zpos
XMU3_5 IB3_5 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_5 Y X ZN3_5 ZP3_5 IB3_5 VDD VSS polagil_conv_int
XZ3_5 ZN3_5 ZP3_5 ZW VCP VDD VSS polagil_conv_zpos
XMU3_6 IB3_6 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_6 Y X ZN3_6 ZP3_6 IB3_6 VDD VSS polagil_conv_int
XZ3_6 ZN3_6 ZP3_6 ZW VCP VDD VSS polagil_conv_zpos
XMU3_7 IB3_7 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_7 Y X ZN3_7 ZP3_7 IB3_7 VDD VSS polagil_conv_int
XZ3_7 ZN3_7 ZP3_7 ZW VCP VDD VSS polagil_conv_zpos
.ends polagil_conv_fb
