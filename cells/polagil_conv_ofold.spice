* Polagil output fold: twice the reference into N, hv common gate onto conv_out's input
.subckt polagil_conv_ofold N OUT VG PB VDD VSS
XMS N PB VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
* hv device because conv_out's input sits about 1 V under N
XMC OUT VG N N sg13_hv_pmos w=8u l=0.45u ng=2 m=1 as=2.04p ad=2.04p ps=13u pd=13u
.ends polagil_conv_ofold
