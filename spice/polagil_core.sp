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
* C_B and C_L as equal 7.23 um MIM units of one common-centroid array, 33 and 10 of them
* (2.63 pF and 0.80 pF): the drawn wiring adds about 0.43 pF on B and 0.28 pF on L, so
* the extracted nodes carry about what 37 and 12 units gave the schematic's f0.
* The series resistors put zeros near 1.4 GHz (RB, 44 ohm at tt) and 2.4 GHz (RL, 85 ohm)
* against the conveyors' lag. RB is silicided poly (rsil), whose resistance rises with
* temperature as the conveyors' lag does: 44.0 ohm at tt, 39.3 at slow_cold and 45.4 at
* fast_hot (ngspice op), where an rppd of the same value at tt gives 44.5, 48.2 and 40.8 ohm
* and over-cancelled the lag at slow_cold while it under-cancelled it at fast_hot. RB carries
* most of the lead: in tuning runs of the extracted core, lead on B lowered Q at |A| = 3 more
* per percent of tuning-law error than lead on L did.
XCB1 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB2 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB3 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB4 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB5 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB6 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB7 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB8 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB9 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB10 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB11 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB12 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB13 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB14 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB15 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB16 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB17 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB18 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB19 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB20 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB21 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB22 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB23 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB24 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB25 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB26 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB27 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB28 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB29 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB30 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB31 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB32 B NCB cap_cmim w=7.23u l=7.23u m=1
XCB33 B NCB cap_cmim w=7.23u l=7.23u m=1
XRB NCB VCM1 VSS rsil w=2u l=11.4u m=1 b=0
XCL1 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL2 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL3 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL4 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL5 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL6 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL7 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL8 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL9 L NCL cap_cmim w=7.23u l=7.23u m=1
XCL10 L NCL cap_cmim w=7.23u l=7.23u m=1
XRL NCL VCMH VSS rppd w=4.19u l=1.1u m=1 b=0
.ends polagil_core
