* Q conveyor: four slices wired like INT1, one per enabled setting plus one always on
.subckt polagil_conv_q B OUT X IQ EN0 EN1 EN2 VCP VDD VSS

* IQ reference, 5 uA/um
XMN0 IQ IQ VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slice 0 (always on)
XMS0 PD0 IQ VSS VSS sg13_hv_nmos w=1.6u l=1u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMD0 PD0 PD0 VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU0 IBQ0 PD0 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU0 B X ZN0 B IBQ0 VDD VSS polagil_conv_int
XO0 ZN0 B OUT VCP VDD VSS polagil_conv_qout0

* slice 1, on for |A| >= 1
XMS1 PD1 IQ SW1 VSS sg13_hv_nmos w=1.35u l=1u ng=1 m=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XSW1 SW1 EN0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1 PD1 PD1 VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1 IBQ1 PD1 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1 B X ZN1 B IBQ1 VDD VSS polagil_conv_int
XO1 ZN1 B OUT VCP VDD VSS polagil_conv_qout

* slice 2, on for |A| >= 2
XMS2 PD2 IQ SW2 VSS sg13_hv_nmos w=1.35u l=1u ng=1 m=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XSW2 SW2 EN1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 PD2 PD2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 IBQ2 PD2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2 B X ZN2 B IBQ2 VDD VSS polagil_conv_int
XO2 ZN2 B OUT VCP VDD VSS polagil_conv_qout

* slice 3, on for |A| >= 3
XMS3 PD3 IQ SW3 VSS sg13_hv_nmos w=1.35u l=1u ng=1 m=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XSW3 SW3 EN2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD3 PD3 PD3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 IBQ3 PD3 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3 B X ZN3 B IBQ3 VDD VSS polagil_conv_int
XO3 ZN3 B OUT VCP VDD VSS polagil_conv_qout
.ends polagil_conv_q
