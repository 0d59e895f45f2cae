* Polagil top level: bias, 50-ohm input conveyor, core and 50-ohm output buffer
.include polagil_core.sp

.subckt polagil RFIN RFOUT IPTAT IQ EN0 EN1 EN2 VDD VSS
XBIAS IPTAT IQ VCM VCMH VCP VREFI VREFO IBIN IB1 IB2 IBF IBOUT IQQ VDD VSS polagil_bias
XIN RFIN B VDD VREFI IBIN EN0 EN1 EN2 VDD VSS polagil_conv_in
XCORE B L OUT VCM VCMH VCP IB1 IB2 IBF IQQ EN0 EN1 EN2 VDD VSS polagil_core
XOUT OUT RFOUT VREFO IBOUT VDD VSS polagil_conv_out
.ends polagil
