* Polagil core: constant-Q class-2 resonator between the band-pass node B and the low-pass node L
.include polagil_conv_fb.sp
.include polagil_conv_q.sp

.subckt polagil_core B L OUT VCM1 VCMH VGL IB_I1 IB_S0 IB_S1 IB_S2 IB_S3 IB_Q0 IB_Q1 IB_Q2 IB_Q3
+ EN0 EN1 EN2 VDD VSS

* INT1, B to L with the loop's inversion
XI1 B VCM1 L IB_I1 VGL VDD VSS polagil_conv_int1

* INT2, L to B, one unit biased like every feedback unit
XSB0 IB_S0 VDD PB0 VDD VSS polagil_slice_bias
XI2 L VCMH B PB0 VDD VSS polagil_conv_int
XMB0 B PB0 VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u

* L clamp
* A diode from L to VCMH, reverse biased by 0.13 V in operation, keeps L within a VBE of VCMH
* during power-up and in the operating point's iterations, where L otherwise runs to VDD.
XQCL L L VCMH VSS npn13G2 Nx=1 selft=0

* class-2 feedback and Q slices
XFB L VCMH B B IB_S1 IB_S2 IB_S3 EN0 EN1 EN2 VDD VSS polagil_conv_fb
XQ B B OUT VCM1 IB_Q0 IB_Q1 IB_Q2 IB_Q3 EN0 EN1 EN2 VDD VSS polagil_conv_q

* integrating capacitors with their lead resistors
* The series rppd puts a zero near 2 GHz that cancels the conveyors' lag at every setting.
XCB B NCB cap_cmim w=44.2u l=44.2u m=1
XRB NCB VCM1 VSS rppd w=14.66u l=1.1u m=1 b=0
XCL L NCL cap_cmim w=25.2u l=25.2u m=1
XRL NCL VCMH VSS rppd w=4.19u l=1.1u m=1 b=0
.ends polagil_core
