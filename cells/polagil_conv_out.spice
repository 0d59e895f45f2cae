* 50-ohm output buffer conveyor with its load resistor
.subckt polagil_conv_out IN RFOUT VREF_OUT IB VDD VSS

* PTAT bias, filtered
XMB0 IB IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two 4u fingers, the unit of the NMOS mirrors at 25 uA each
XRFN IB NG VSS rhigh w=0.5u l=18u m=1 b=0 ; 59 kohm with CFN puts the pole near 2 MHz
XCFN NG VSS cap_cmim w=30u l=30u m=1 ; 1.35 pF
XMB1 BS NG VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA through XRY
XMB2 PG0 NG VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA into the PMOS reference
XMP0 PG0 PG0 VDD VDD sg13_hv_pmos w=16u l=1u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four 4u fingers, wide so that XMPP still works with 0.2 V across it at 3.0 V
XRFP PG0 PG VSS rhigh w=0.5u l=18u m=1 b=0 ; same filter as the NMOS line
XCFP PG VDD cap_cmim w=30u l=30u m=1
XMPP PP PG VDD VDD sg13_hv_pmos w=44u l=1u ng=11 m=1 as=8.96p ad=8.96p ps=52.48u pd=52.48u ; 69 uA level-shift current, so 550 uA in the output pair
XMPS RET PG VDD VDD sg13_hv_pmos w=96u l=1u ng=24 m=1 as=19.44p ad=18.24p ps=113.7u pd=105.1u ; 150 uA keeps XQS on when IN sinks a tone at the lowest setting

* The return of the load resistor is a diode-connected npn raised by a PTAT drop, so that IN
* sits near 1.2 V at every corner. Above a few MHz XCY shorts XRY and the return is 1/gm of XQS,
* about 60 ohm at the highest setting, which adds to R_L and is quieter than a resistor.
XRL IN RET VSS rppd w=4u l=2.2u m=1 b=0 ; 160 ohm
XQS RET BS VSS VSS npn13G2 Nx=8 selft=0 ; low VBE, and VCE = RET stays near 1.15 V
XRY RET BS VSS rppd w=1u l=60u m=1 b=0 ; 15.5 kohm, 0.39 V PTAT against VBE
XCY RET BS cap_cmim w=40u l=40u m=1 ; 2.4 pF, corner 4 MHz

* The return level is generated here. VREF_OUT only shows it, through a resistor large enough
* that a source or a capacitor outside cannot change the return impedance in the band.
XRMON RET VREF_OUT VSS rhigh w=0.5u l=37u m=1 b=0 ; 100 kohm

* input follower and level shift
XQ1 C1 IN E1 VSS npn13G2 Nx=4 selft=0 ; 190 to 340 uA, the largest device noise after R_L
XM1C VDD P C1 VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; gate on P holds Q1 near 0.6 V VCE
XRE1 E1 VSS VSS rppd w=2u l=9.2u m=1 b=0 ; 1.2 kohm sink, E1 has only 0.3 V at slow_cold
XMP E1 E1 P2 P2 sg13_hv_pmos w=30u l=0.45u ng=3 m=1 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; one eighth of M4
XQD P P P2 VSS npn13G2 Nx=1 selft=0 ; one eighth of Q3
XRP PP P VSS rppd w=1u l=43u m=1 b=0 ; 11 kohm, 0.76 V above P for the gate of M3C
XCLS P E1 cap_cmim w=37u l=37u m=1 ; 2 pF bypasses the level shift, so Q3 gets its drive and no bias noise in the band

* class-AB output
XQ3 C3 P RFOUT VSS npn13G2 Nx=8 selft=0 ; eight times XQD, 550 uA at rest
XM3C VDD PP C3 VSS sg13_hv_nmos w=320u l=0.45u ng=32 m=1 as=63.8p ad=60.8p ps=352.8u pd=332.2u ; wide for a small VGS, Q3 keeps 0.4 V at slow_cold
XM4 VSS E1 RFOUT RFOUT sg13_hv_pmos w=240u l=0.45u ng=24 m=1 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; low VSG for headroom, sets R_out near 50 ohm with Q3

* wire loads
XCW0 IN VSS cparasitic C=10f
XCW1 E1 VSS cparasitic C=25f
XCW2 P VSS cparasitic C=5f
XCW3 P2 VSS cparasitic C=3f
XCW4 RFOUT VSS cparasitic C=25f
XCW5 RET VSS cparasitic C=10f
XCW6 BS VSS cparasitic C=5f
XCW7 C3 VSS cparasitic C=5f
XCW8 PP VSS cparasitic C=5f
XCW9 C1 VSS cparasitic C=3f
.ends polagil_conv_out
