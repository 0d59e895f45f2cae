* Polagil 50-ohm input conveyor with four quarter Z+ outputs
.subckt polagil_conv_in RFIN Z ZDUMP VREF_IN IB EN0 EN1 EN2 VDD VSS

* bias reference
* 50 uA PTAT diode, 5 um fingers shared by every NMOS mirror below
XMREF IB IB VSS VSS sg13_hv_nmos w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* gate filter at about 5 MHz keeps the bias block's noise off the followers
XRIBF IB IB_FILTERED VSS rhigh w=0.5u l=16u m=1 b=0
XCIBF IB_FILTERED VSS cap_cmim w=20u l=20u m=1
* 20 uA into the PMOS reference diode
XMPREF PMOS_BIAS IB_FILTERED VSS VSS sg13_hv_nmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPDIODE PMOS_BIAS PMOS_BIAS VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRPBF PMOS_BIAS PMOS_BIAS_FILTERED VSS rhigh w=0.5u l=16u m=1 b=0
XCPBF VDD PMOS_BIAS_FILTERED cap_cmim w=20u l=20u m=1

* Y followers
* 1 pF holds VREF_IN against the tap's few kilohms
XCREF VREF_IN VSS cap_cmim w=26u l=26u m=1
* npn follower at 25 uA, one tenth of Q3's emitter area
XQ1 FOLLOWER_COLLECTOR VREF_IN GATE_DRIVE VSS npn13G2 Nx=1 selft=0
* holds Q1's collector one VGS under BASE_DRIVE, so its VCE stays at 0.55 to 0.75 V
XM1C VDD BASE_DRIVE FOLLOWER_COLLECTOR VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 25 uA sink, long channel for low noise
XMSINK GATE_DRIVE IB_FILTERED VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PMOS follower at 25 uA, one twenty-fourth of M4 so the loop sets I0 near 20 times the follower current
XM2 VSS VREF_IN BASE_DRIVE BASE_DRIVE sg13_hv_pmos w=5u l=0.4u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSRC BASE_DRIVE PMOS_BIAS_FILTERED VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 2 pF on each drive node makes them AC grounds, so the followers' noise is shunted at 800 MHz
XCBDRV BASE_DRIVE VSS cap_cmim w=36u l=36u m=1
XCGDRV GATE_DRIVE VSS cap_cmim w=36u l=36u m=1

* X terminal
* 100 kohm from X to Y guides the operating point, which otherwise stalls on the AC-coupled port.
* It passes the X offset (a few millivolts) and adds 0.4 pA/rtHz against the source's 18 pA/rtHz.
XRXY RFIN VREF_IN VSS rhigh w=0.5u l=40u m=1 b=0
* npn half at I0 near 520 uA (tt), ten emitters for 50 uA each
XQ3 INPUT_COLLECTOR BASE_DRIVE RFIN VSS npn13G2 Nx=10 selft=0
* PMOS half, 120 um for gm in moderate inversion, bulk on its source
XM4 NPN_MIRROR GATE_DRIVE RFIN RFIN sg13_hv_pmos w=120u l=0.4u ng=20 m=1 as=24.6p ad=22.8p ps=140.2u pd=127.6u
* npn cascode splits the drop between X and the mirror so both stay under 1 V VCE at fast_hot
XQC3 PMOS_MIRROR INPUT_CASCODE_BASE INPUT_COLLECTOR VSS npn13G2 Nx=5 selft=0
* base about 0.34 V under VDD (12.5 uA in 23 kohm)
XRNCAS VDD INPUT_CASCODE_BASE VSS rppd w=0.5u l=44u m=1 b=0
XMNCAS INPUT_CASCODE_BASE IB_FILTERED VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCNCAS VDD INPUT_CASCODE_BASE cap_cmim w=14u l=14u m=1

* PMOS mirror of the npn half, input side
* four copies of the quarter device, short channel for a fast diode node, VSG 0.65 to 0.8 V
XMD0 DIODE_DRAIN PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMD1 DIODE_DRAIN PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMD2 DIODE_DRAIN PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMD3 DIODE_DRAIN PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* lv cascodes on both sides give the mirror and its outputs the same drain voltage
XMDC0 PMOS_MIRROR LV_CASCODE_GATE DIODE_DRAIN DIODE_DRAIN sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMDC1 PMOS_MIRROR LV_CASCODE_GATE DIODE_DRAIN DIODE_DRAIN sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMDC2 PMOS_MIRROR LV_CASCODE_GATE DIODE_DRAIN DIODE_DRAIN sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMDC3 PMOS_MIRROR LV_CASCODE_GATE DIODE_DRAIN DIODE_DRAIN sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* The 1 nF input coupling charges through Q3 while VDD ramps. This clamp carries that current
* once the mirror's VSG passes about 0.9 V, so the lv devices stay under 1 V, and leaks under 1 uA otherwise.
XQCLAMP VDD CLAMP_BASE PMOS_MIRROR VSS npn13G2 Nx=2 selft=0

* PMOS mirror outputs, one per quarter
XMO0 PMOS_DRAIN0 PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMO1 PMOS_DRAIN1 PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMO2 PMOS_DRAIN2 PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMO3 PMOS_DRAIN3 PMOS_MIRROR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMOC0 PMOS_CASCODE0 LV_CASCODE_GATE PMOS_DRAIN0 PMOS_DRAIN0 sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMOC1 PMOS_CASCODE1 LV_CASCODE_GATE PMOS_DRAIN1 PMOS_DRAIN1 sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMOC2 PMOS_CASCODE2 LV_CASCODE_GATE PMOS_DRAIN2 PMOS_DRAIN2 sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMOC3 PMOS_CASCODE3 LV_CASCODE_GATE PMOS_DRAIN3 PMOS_DRAIN3 sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* hv cascodes carry the quarter onto Z, 20 um so they stay saturated with Z at 1.9 V and VDD at 3.0 V
XMPZ0 Z PMOS_CASCODE_GATE PMOS_CASCODE0 VDD sg13_hv_pmos w=20u l=0.4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPZ1 Z PMOS_GATE1 PMOS_CASCODE1 VDD sg13_hv_pmos w=20u l=0.4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPZ2 Z PMOS_GATE2 PMOS_CASCODE2 VDD sg13_hv_pmos w=20u l=0.4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPZ3 Z PMOS_GATE3 PMOS_CASCODE3 VDD sg13_hv_pmos w=20u l=0.4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PMOS cascode biases
* 0.1 V tap for the clamp base, then about 0.18 V more so the lv mirror drains sit 0.28 V under VDD
XRCLAMP VDD CLAMP_BASE VSS rppd w=0.5u l=15u m=1 b=0
XRPCAS CLAMP_BASE LV_CASCODE_SOURCE VSS rppd w=0.5u l=23u m=1 b=0
* lv cascode replica at the quarter's current density
XMRL LV_CASCODE_GATE LV_CASCODE_GATE LV_CASCODE_SOURCE LV_CASCODE_SOURCE sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPCASL LV_CASCODE_GATE IB_FILTERED VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCPCASL VDD LV_CASCODE_GATE cap_cmim w=14u l=14u m=1
* Replica of the mirror and hv cascode, so each cascode's source sits at PMOS_MIRROR like the input side.
* The hv replica is 1.6 um, a little under scale, to cancel the narrow devices' offset (trimmed in simulation).
XMRL2 PMOS_CASCODE_REPLICA PMOS_CASCODE_REPLICA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRH PMOS_CASCODE_GATE PMOS_CASCODE_GATE PMOS_CASCODE_REPLICA VDD sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPCAS PMOS_CASCODE_GATE IB_FILTERED VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCPCAS VDD PMOS_CASCODE_GATE cap_cmim w=14u l=14u m=1

* npn mirror of the PMOS half
* four diodes and four outputs, single emitters with 0.9 kohm degeneration against noise and mismatch
XQN0 NPN_MIRROR NPN_MIRROR DIODE_EMITTER0 VSS npn13G2 Nx=1 selft=0
XQN1 NPN_MIRROR NPN_MIRROR DIODE_EMITTER1 VSS npn13G2 Nx=1 selft=0
XQN2 NPN_MIRROR NPN_MIRROR DIODE_EMITTER2 VSS npn13G2 Nx=1 selft=0
XQN3 NPN_MIRROR NPN_MIRROR DIODE_EMITTER3 VSS npn13G2 Nx=1 selft=0
XRN0 DIODE_EMITTER0 VSS VSS rppd w=1u l=3.4u m=1 b=0
XRN1 DIODE_EMITTER1 VSS VSS rppd w=1u l=3.4u m=1 b=0
XRN2 DIODE_EMITTER2 VSS VSS rppd w=1u l=3.4u m=1 b=0
XRN3 DIODE_EMITTER3 VSS VSS rppd w=1u l=3.4u m=1 b=0
XQM0 NPN_COLLECTOR0 NPN_MIRROR MIRROR_EMITTER0 VSS npn13G2 Nx=1 selft=0
XQM1 NPN_COLLECTOR1 NPN_MIRROR MIRROR_EMITTER1 VSS npn13G2 Nx=1 selft=0
XQM2 NPN_COLLECTOR2 NPN_MIRROR MIRROR_EMITTER2 VSS npn13G2 Nx=1 selft=0
XQM3 NPN_COLLECTOR3 NPN_MIRROR MIRROR_EMITTER3 VSS npn13G2 Nx=1 selft=0
XRM0 MIRROR_EMITTER0 VSS VSS rppd w=1u l=3.4u m=1 b=0
XRM1 MIRROR_EMITTER1 VSS VSS rppd w=1u l=3.4u m=1 b=0
XRM2 MIRROR_EMITTER2 VSS VSS rppd w=1u l=3.4u m=1 b=0
XRM3 MIRROR_EMITTER3 VSS VSS rppd w=1u l=3.4u m=1 b=0

* npn cascode base
* two VBE plus 0.2 V PTAT, which holds the mirror collectors at 0.8 to 0.95 V over the corners
XMZB CASCODE_BASE PMOS_BIAS_FILTERED VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQZB1 CASCODE_BASE CASCODE_BASE CASCODE_BASE_MIDDLE VSS npn13G2 Nx=1 selft=0
XQZB2 CASCODE_BASE_MIDDLE CASCODE_BASE_MIDDLE CASCODE_BASE_LOW VSS npn13G2 Nx=1 selft=0
XRZB CASCODE_BASE_LOW VSS VSS rppd w=0.5u l=38u m=1 b=0
XCZB CASCODE_BASE VSS cap_cmim w=14u l=14u m=1

* npn quarter steering
* single-emitter cascodes keep Z's capacitance low
* The dump NMOS is wide so a dumped quarter's collector sits near an enabled one's, keeping Z - NPN_COLLECTOR under 1.2 V.
XQZ0 Z CASCODE_BASE NPN_COLLECTOR0 VSS npn13G2 Nx=1 selft=0
XMNX0 ZDUMP VSS NPN_COLLECTOR0 VSS sg13_hv_nmos w=32u l=0.45u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XQZ1 Z NPN_BASE1 NPN_COLLECTOR1 VSS npn13G2 Nx=1 selft=0
XMNX1 ZDUMP DUMP_GATE1 NPN_COLLECTOR1 VSS sg13_hv_nmos w=32u l=0.45u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XQZ2 Z NPN_BASE2 NPN_COLLECTOR2 VSS npn13G2 Nx=1 selft=0
XMNX2 ZDUMP DUMP_GATE2 NPN_COLLECTOR2 VSS sg13_hv_nmos w=32u l=0.45u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XQZ3 Z NPN_BASE3 NPN_COLLECTOR3 VSS npn13G2 Nx=1 selft=0
XMNX3 ZDUMP DUMP_GATE3 NPN_COLLECTOR3 VSS sg13_hv_nmos w=32u l=0.45u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* quarter 1 enable from EN0
* EN0 at 1.08 V pulls DISABLE1 low against a 2.5 uA load
XMLN1 DISABLE1 EN0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP1 DISABLE1 PMOS_BIAS_FILTERED VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN1 ENABLE1 DISABLE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP1 ENABLE1 DISABLE1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A disabled quarter's PMOS side is turned off at its hv cascode gate, and its npn side goes to ZDUMP.
* The pass gate needs both types because the cascode gate falls below 1 V at slow_cold.
XSPZ1 PMOS_GATE1 DISABLE1 PMOS_CASCODE_GATE VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPZ1 PMOS_GATE1 ENABLE1 PMOS_CASCODE_GATE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPZU1 PMOS_GATE1 ENABLE1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A disabled quarter's lv cascode node is tied to VDD, so no lv node floats in DC.
XSPK1 PMOS_CASCODE1 ENABLE1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNZ1 NPN_BASE1 ENABLE1 CASCODE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNZD1 NPN_BASE1 DISABLE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNX1 DUMP_GATE1 DISABLE1 CASCODE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNXD1 DUMP_GATE1 ENABLE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPGZ1 VDD PMOS_GATE1 cap_cmim w=8u l=8u m=1
XCNBZ1 NPN_BASE1 VSS cap_cmim w=8u l=8u m=1
XCNGX1 DUMP_GATE1 VSS cap_cmim w=8u l=8u m=1

* quarter 2 enable from EN1
* EN1 at 1.08 V pulls DISABLE2 low against a 2.5 uA load
XMLN2 DISABLE2 EN1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP2 DISABLE2 PMOS_BIAS_FILTERED VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN2 ENABLE2 DISABLE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP2 ENABLE2 DISABLE2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A disabled quarter's PMOS side is turned off at its hv cascode gate, and its npn side goes to ZDUMP.
* The pass gate needs both types because the cascode gate falls below 1 V at slow_cold.
XSPZ2 PMOS_GATE2 DISABLE2 PMOS_CASCODE_GATE VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPZ2 PMOS_GATE2 ENABLE2 PMOS_CASCODE_GATE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPZU2 PMOS_GATE2 ENABLE2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPK2 PMOS_CASCODE2 ENABLE2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNZ2 NPN_BASE2 ENABLE2 CASCODE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNZD2 NPN_BASE2 DISABLE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNX2 DUMP_GATE2 DISABLE2 CASCODE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNXD2 DUMP_GATE2 ENABLE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPGZ2 VDD PMOS_GATE2 cap_cmim w=8u l=8u m=1
XCNBZ2 NPN_BASE2 VSS cap_cmim w=8u l=8u m=1
XCNGX2 DUMP_GATE2 VSS cap_cmim w=8u l=8u m=1

* quarter 3 enable from EN2
* EN2 at 1.08 V pulls DISABLE3 low against a 2.5 uA load
XMLN3 DISABLE3 EN2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP3 DISABLE3 PMOS_BIAS_FILTERED VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN3 ENABLE3 DISABLE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP3 ENABLE3 DISABLE3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A disabled quarter's PMOS side is turned off at its hv cascode gate, and its npn side goes to ZDUMP.
* The pass gate needs both types because the cascode gate falls below 1 V at slow_cold.
XSPZ3 PMOS_GATE3 DISABLE3 PMOS_CASCODE_GATE VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPZ3 PMOS_GATE3 ENABLE3 PMOS_CASCODE_GATE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPZU3 PMOS_GATE3 ENABLE3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPK3 PMOS_CASCODE3 ENABLE3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNZ3 NPN_BASE3 ENABLE3 CASCODE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNZD3 NPN_BASE3 DISABLE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNX3 DUMP_GATE3 DISABLE3 CASCODE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNXD3 DUMP_GATE3 ENABLE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPGZ3 VDD PMOS_GATE3 cap_cmim w=8u l=8u m=1
XCNBZ3 NPN_BASE3 VSS cap_cmim w=8u l=8u m=1
XCNGX3 DUMP_GATE3 VSS cap_cmim w=8u l=8u m=1

* wire loads
XCW0 RFIN VSS cparasitic C=15f
XCW1 INPUT_COLLECTOR VSS cparasitic C=4f
XCW2 PMOS_MIRROR VSS cparasitic C=8f
XCW3 DIODE_DRAIN VSS cparasitic C=4f
XCW4 NPN_MIRROR VSS cparasitic C=8f
XCW5 Z VSS cparasitic C=15f
XCW6 PMOS_DRAIN0 VSS cparasitic C=3f
XCW7 PMOS_DRAIN1 VSS cparasitic C=3f
XCW8 PMOS_DRAIN2 VSS cparasitic C=3f
XCW9 PMOS_DRAIN3 VSS cparasitic C=3f
XCW10 PMOS_CASCODE0 VSS cparasitic C=3f
XCW11 PMOS_CASCODE1 VSS cparasitic C=3f
XCW12 PMOS_CASCODE2 VSS cparasitic C=3f
XCW13 PMOS_CASCODE3 VSS cparasitic C=3f
XCW14 NPN_COLLECTOR0 VSS cparasitic C=3f
XCW15 NPN_COLLECTOR1 VSS cparasitic C=3f
XCW16 NPN_COLLECTOR2 VSS cparasitic C=3f
XCW17 NPN_COLLECTOR3 VSS cparasitic C=3f
.ends polagil_conv_in
