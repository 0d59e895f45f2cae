* Polagil Q conveyor: four Q slices from B, damping onto B and the band-pass copy onto OUT
.subckt polagil_conv_q Y Z OUT VCM1 IB0 IB1 IB2 IB3 EN0 EN1 EN2 VDD VSS

* shared X node
* Each slice balances its own pair on it, so a slice's current never depends on the others.
* Four 57.5 um units, since one MIM device may not pass 5625 um2 (MIM.g).
XCX1 XQ VCM1 cap_cmim w=57.5u l=57.5u m=1
XCX2 XQ VCM1 cap_cmim w=57.5u l=57.5u m=1
XCX3 XQ VCM1 cap_cmim w=57.5u l=57.5u m=1
XCX4 XQ VCM1 cap_cmim w=57.5u l=57.5u m=1

* slice 0, always on
XSB0 IB0 VDD PB0 VDD VSS polagil_slice_bias
XS0 Y XQ ND0 NO0 IB0 PB0 VDD VSS polagil_conv_qslice
XFD0 ND0 Z VCM1 PB0 VDD VSS polagil_conv_fold
XFO0 NO0 OUT VCM1 PB0 VDD VSS polagil_conv_ofold
* The damping fold leaves one reference of DC into B; this sink takes it back.
XMK0 Z IB0 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* slice 1, on for |A| >= 1
XSB1 IB1 EN0 PB1 VDD VSS polagil_slice_bias
XS1 Y XQ ND1 NO1 IB1 PB1 VDD VSS polagil_conv_qslice
XFD1 ND1 Z VCM1 PB1 VDD VSS polagil_conv_fold
XFO1 NO1 OUT VCM1 PB1 VDD VSS polagil_conv_ofold
XMK1 Z IB1 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* slice 2, on for |A| >= 2
XSB2 IB2 EN1 PB2 VDD VSS polagil_slice_bias
XS2 Y XQ ND2 NO2 IB2 PB2 VDD VSS polagil_conv_qslice
XFD2 ND2 Z VCM1 PB2 VDD VSS polagil_conv_fold
XFO2 NO2 OUT VCM1 PB2 VDD VSS polagil_conv_ofold
XMK2 Z IB2 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* slice 3, on for |A| >= 3
XSB3 IB3 EN2 PB3 VDD VSS polagil_slice_bias
XS3 Y XQ ND3 NO3 IB3 PB3 VDD VSS polagil_conv_qslice
XFD3 ND3 Z VCM1 PB3 VDD VSS polagil_conv_fold
XFO3 NO3 OUT VCM1 PB3 VDD VSS polagil_conv_ofold
XMK3 Z IB3 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends polagil_conv_q
