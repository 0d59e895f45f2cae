* Polagil top level: bias, 50-ohm input conveyor, core and 50-ohm output buffer
.include polagil_core.sp

.subckt polagil RFIN RFOUT IPTAT IQ EN0 EN1 EN2 VDD VSS
XBIAS IPTAT IQ VCM1 VCMH VGL VREF_IN IB_IN IB_OUT IB_I1 IB_S0 IB_S1 IB_S2 IB_S3 IB_Q0 IB_Q1 IB_Q2 IB_Q3
+ VDD VSS polagil_bias

* Z dump to VDD, so a disabled quarter's npn current leaves the core
XIN RFIN B VDD VREF_IN IB_IN EN0 EN1 EN2 VDD VSS polagil_conv_in

XCORE B L OUT VCM1 VCMH VGL IB_I1 IB_S0 IB_S1 IB_S2 IB_S3 IB_Q0 IB_Q1 IB_Q2 IB_Q3 EN0 EN1 EN2 VDD VSS
+ polagil_core

* VREF_OUT only monitors conv_out's own return level
XOUT OUT RFOUT VREF_OUT IB_OUT VDD VSS polagil_conv_out
.ends polagil
