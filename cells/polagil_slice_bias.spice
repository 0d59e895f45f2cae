* Polagil slice bias: NB and filtered PB lines from one reference, steered off by EN
.subckt polagil_slice_bias NB EN PB VDD VSS

* reference diode
* The bias cell pushes 25 uA into NB (23 uA for feedback slices 1 to 3); every sink of the slice
* mirrors this diode.
XMD NB NB VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* PMOS line
XMN PD NB VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMP PD PD VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 1 MHz filter keeps the diode's noise off the followers
XRF PD PB VSS rppd w=0.5u l=78u m=1 b=0
XCF VDD PB cap_cmim w=40u l=40u m=1

* enable
* The reference is shunted when EN is low, so no switch sits in a mirror source. PB then rests one threshold under VDD.
XRU VDD ENB VSS rhigh w=0.5u l=200u m=1 b=0
XMI ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSH NB ENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends polagil_slice_bias
