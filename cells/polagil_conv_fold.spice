* Polagil folded output: twice the reference into N, common gate onto OUT
.subckt polagil_conv_fold N OUT VG PB VDD VSS
XMS N PB VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25u pd=25u
* short lv device for speed; its VSD is N minus B, about 0.6 V
XMC OUT VG N N sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.02p ad=1.02p ps=7.02u pd=7.02u
.ends polagil_conv_fold
