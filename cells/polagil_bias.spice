* Polagil bias: PTAT and I_Q mirrors, the two core rails and the input reference
.subckt polagil_bias IPTAT IQ VCM1 VCMH VGL VREF_IN IB_IN IB_OUT IB_I1 IB_S0 IB_S1 IB_S2 IB_S3
+ IB_Q0 IB_Q1 IB_Q2 IB_Q3 VDD VSS

* PTAT master, 50 uA in
XMNP IPTAT IPTAT VSS VSS sg13_hv_nmos w=20u l=4u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
XMNM PM IPTAT VSS VSS sg13_hv_nmos w=20u l=4u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
XMPM PM PM VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
XCPM VDD PM cap_cmim w=20u l=20u m=1

* PTAT outputs, 10 um per 25 uA
XMIN IB_IN PM VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
XMOUT IB_OUT PM VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
XMI1 IB_I1 PM VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMS0 IB_S0 PM VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* Feedback slices' references at 0.92 of slice 0's (23 uA): the lead of RB in series with C_B
* lifts f0(3) about 6% over 4 f0(0) at tt, and 85 C at 3.0 V adds 2%; 8% less current in the
* 15 feedback units centres the tuning law (2.0% at tt, |A| = 3, extracted core).
XMS1 IB_S1 PM VDD VDD sg13_hv_pmos w=9.2u l=2u ng=1 m=1 as=3.13p ad=3.13p ps=19.1u pd=19.1u
XMS2 IB_S2 PM VDD VDD sg13_hv_pmos w=9.2u l=2u ng=1 m=1 as=3.13p ad=3.13p ps=19.1u pd=19.1u
XMS3 IB_S3 PM VDD VDD sg13_hv_pmos w=9.2u l=2u ng=1 m=1 as=3.13p ad=3.13p ps=19.1u pd=19.1u

* I_Q master, 10 uA in
XMNQ IQ IQ VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1.1 times I_Q into QM: the extracted core lags more than the schematic did, and 10% more
* damping brings Q at |A| = 3 under 7 at every corner with Q at |A| = 1 still over 3.5.
XMNQM QM IQ VSS VSS sg13_hv_nmos w=4.4u l=4u ng=1 m=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u
XMPQM QM QM VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCQM VDD QM cap_cmim w=20u l=20u m=1

* Q slice references, 2.2 times I_Q each
XMQ0 IB_Q0 QM VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMQ1 IB_Q1 QM VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMQ2 IB_Q2 QM VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMQ3 IB_Q3 QM VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* VCM1 reference string, 25 uA
* VSG plus VBE plus a PTAT drop, so B tracks the followers' own drops over the corners
XMR1 R1 PM VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMPD1 G1 G1 R1 R1 sg13_hv_pmos w=40u l=0.45u ng=4 m=1 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XRR1 G1 K1 VSS rppd w=0.5u l=6u m=1 b=0
XQR1 K1 K1 VSS VSS npn13G2 Nx=1 selft=0

* VCM1 driver
* The core only returns current into VCM1 (INT1's output npn), so a PMOS follower with a
* 50 uA pull-up holds it. It sinks a power-up surge with little rise, which keeps INT1's stack
* from following X up into a state with L at VSS.
XMK1 VSS G1 VCM1 VCM1 sg13_hv_pmos w=320u l=0.45u ng=32 m=1 as=56.1p ad=56.1p ps=341u pd=341u
XMU1 VCM1 PM VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
* Each 150 um hold plate is four 75 um units, the largest MIM that one device may have (MIM.g).
XCV1A VCM1 VSS cap_cmim w=75u l=75u m=4
XCV1B VCM1 VSS cap_cmim w=75u l=75u m=4
XCV1C VCM1 VSS cap_cmim w=75u l=75u m=4

* VCMH reference string, 25 uA
XMRH RH PM VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* The gate node also sets INT1's L clamp (VGL), so the clamp holds even when a load lifts the rail.
XMPDH VGL VGL RH RH sg13_hv_pmos w=80u l=0.45u ng=8 m=1 as=15.3p ad=15.3p ps=93.9u pd=93.9u
XRRH VGL VSS VSS rppd w=0.5u l=27u m=1 b=0

* VCMH driver
* Every unit's X returns its 46 or 50 uA into VCMH (16 units at |A| = 3), so a wide PMOS follower
* with a 50 uA pull-up holds it.
XMKH VSS VGL VCMH VCMH sg13_hv_pmos w=640u l=0.45u ng=64 m=1 as=112p ad=112p ps=681u pd=681u
XMUH VCMH PM VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1 as=5.1p ad=5.1p ps=26.7u pd=26.7u
XCVHA VCMH VSS cap_cmim w=75u l=75u m=4
XCVHB VCMH VSS cap_cmim w=75u l=75u m=4
XCVHC VCMH VSS cap_cmim w=75u l=75u m=4

* input conveyor reference
* 0.41 VDD from a 5 kohm tap, the level conv_in's followers need
XRT VDD VREF_IN VSS rppd w=1u l=47u m=1 b=0
XRB VREF_IN VSS VSS rppd w=1u l=33u m=1 b=0
.ends polagil_bias
