* Polagil INT1: B to L integrator conveyor, the loop's one inversion in a diode stack and mirror
.subckt polagil_conv_int1 Y X Z IREF VGL VDD VSS

* bias lines
* The bias cell pushes 25 uA into IREF.
XMD IREF IREF VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMN PD IREF VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMP PD PD VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XRF PD PB VSS rppd w=0.5u l=78u m=1 b=0
XCF VDD PB cap_cmim w=50u l=50u m=1

* Y follower, two units wide
* 150 uA at 96 um, so B plus one VSG stays 0.3 V under VDD at slow_cold
XM2 VSS Y E2 E2 sg13_hv_pmos w=96u l=0.45u ng=12 m=1 as=17.7p ad=17.7p ps=108u pd=108u
XMP2 E2 PB VDD VDD sg13_hv_pmos w=48u l=1u ng=6 m=1 as=9.52p ad=9.52p ps=58.4u pd=58.4u

* output npn into the stack
XQ3 D E2 X VSS npn13G2 Nx=2 selft=0

* diode stack
* 300 uA in; Q3 takes 100 uA and the stack the rest. The bypassed resistor lifts D so
* Q3 stays clear of saturation without a third diode, which would not fit at slow_cold (D sits 0.72 V over X at tt).
XMSD D PB VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 as=17.7p ad=17.7p ps=108u pd=108u
XQD1 D D D2 VSS npn13G2 Nx=2 selft=0
XRS D2 D3 VSS rppd w=0.5u l=5.5u m=1 b=0
XCS D2 D3 cap_cmim w=30u l=30u m=1
XQD2 D3 D3 VSS VSS npn13G2 Nx=2 selft=0

* mirror onto L, 200 uA source balances it
XQM Z D3 VSS VSS npn13G2 Nx=2 selft=0
XMSL LS PB VDD VDD sg13_hv_pmos w=64u l=1u ng=8 m=1 as=12.2p ad=12.2p ps=75.1u pd=75.1u
* The cascode's gate sits one threshold under VCMH, so it starves the source once L rises
* about 0.15 V over VCMH. Without it a power-up can rest with L near VDD and every unit saturated.
XMCL Z VGL LS LS sg13_hv_pmos w=32u l=0.45u ng=4 m=1 as=6.8p ad=6.8p ps=41.7u pd=41.7u
.ends polagil_conv_int1
