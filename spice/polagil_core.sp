* Polagil core: constant-Q class-2 resonator between the band-pass node B and the low-pass node L
.include polagil_conv_fb.sp
.include polagil_conv_q.sp

.subckt polagil_core B L OUT VCM VCMH VCP IB1 IB2 IBF IQQ EN0 EN1 EN2 VDD VSS

* INT1: B to L, direct npn collector plus the inverted PMOS half
XI1 B VCM L ZP1 IB1 VDD VSS polagil_conv_int
XS1 ZP1 L VCP VCMH VDD VSS polagil_conv_zneg

* INT2: L to B through a Z+ stage; its X sits on VCM_HI so L clears INT1's collector
XI2 L VCMH ZN2 ZP2 IB2 VDD VSS polagil_conv_int
XS2 ZN2 ZP2 B VCP VDD VSS polagil_conv_zpos

* class-2 feedback and Q slices
XFB L VCMH B B IBF EN0 EN1 EN2 VCP VDD VSS polagil_conv_fb
XQ B OUT VCM IQQ EN0 EN1 EN2 VCP VDD VSS polagil_conv_q

* integration capacitors, top plate on the signal node
* The series rppd cancels part of the loop's excess phase (about 0.5 rad at 800 MHz); values were set at tt.
XCB B NB cap_cmim w=25.8u l=25.8u
XRB NB VCM VSS rppd w=4u l=1.13u
XCL L NL cap_cmim w=12.9u l=12.9u
XRL NL VCM VSS rppd w=2u l=0.51u
.ends polagil_core
