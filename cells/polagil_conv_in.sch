v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=Z}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ZDUMP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VREF_IN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=EN0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=EN1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=EN2}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=VSS}
T {Ports} -420 -660 0 0 0.4 0.4 {}
T {Bias from IB} -40 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -560 0 0 {name=MB0 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -590 0 1 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 -560 0 0 {name=l12 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -530 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -560 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {IB diode, 50 uA, long L for matching} -60 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -560 0 0 {name=MB1 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -590 0 1 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 240 -560 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 -530 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -560 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {1/5 of IB for the PMOS line} 200 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -560 0 0 {name=MB2 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -530 0 1 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -560 0 0 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 -590 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -560 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {PMOS line diode, 10 uA} 460 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -560 0 0 {name=MB3 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -590 0 1 {name=l23 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 760 -560 0 0 {name=l24 sig_type=std_logic lab=IB}
C {lab_pin.sym} 800 -530 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -560 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {10 uA into the Z cascode stack} 720 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 0 {name=MB4 l=0.18u w=0.55u ng=1 m=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -530 0 1 {name=l27 sig_type=std_logic lab=CPL}
C {lab_pin.sym} 1020 -560 0 0 {name=l28 sig_type=std_logic lab=CPL}
C {lab_pin.sym} 1060 -590 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -560 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {lv diode, denser than a Z unit so the unit keeps VSD above VSG} 980 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 0 {name=MB5 l=0.45u w=0.8u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -530 0 1 {name=l31 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1280 -560 0 0 {name=l32 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1320 -590 0 1 {name=l33 sig_type=std_logic lab=CPL}
C {lab_pin.sym} 1320 -560 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {replica of one unit cascode} 1240 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -560 0 0 {name=MB6 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -590 0 1 {name=l35 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1540 -560 0 0 {name=l36 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1580 -530 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -560 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {10 uA through RGC} 1500 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1820 -560 0 0 {name=RGC w=0.5u l=28.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -590 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -530 0 1 {name=l40 sig_type=std_logic lab=GC}
T {VDD - 0.15 V for the Q3 cascode base} 1760 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -560 0 0 {name=MB7 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 -530 0 1 {name=l41 sig_type=std_logic lab=VBZ}
C {lab_pin.sym} 2060 -560 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2100 -590 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -560 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {10 uA into the VBZ stack} 2020 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2340 -560 0 0 {name=RBZ w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -590 0 1 {name=l45 sig_type=std_logic lab=VBZ}
C {lab_pin.sym} 2340 -530 0 1 {name=l46 sig_type=std_logic lab=BZE}
T {about 0.5 V above one VBE} 2280 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2600 -560 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -590 0 1 {name=l47 sig_type=std_logic lab=BZE}
C {lab_pin.sym} 2580 -560 0 0 {name=l48 sig_type=std_logic lab=BZE}
C {lab_pin.sym} 2620 -530 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -560 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {VBE of the VBZ stack} 2540 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2860 -560 0 0 {name=CGC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2860 -590 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 -530 0 1 {name=l52 sig_type=std_logic lab=GC}
T {holds GC against Q3C swing} 2800 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3120 -560 0 0 {name=CCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 -590 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -530 0 1 {name=l54 sig_type=std_logic lab=VCASP}
T {holds the Z cascode gate} 3060 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3380 -560 0 0 {name=CBZ model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 3380 -590 0 1 {name=l55 sig_type=std_logic lab=VBZ}
C {lab_pin.sym} 3380 -530 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {holds VBZ against NZ swing} 3320 -515 0 0 0.25 0.25 {}
T {Translinear loop} -40 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -220 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -250 0 1 {name=l57 sig_type=std_logic lab=Q1C}
C {lab_pin.sym} -20 -220 0 0 {name=l58 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 20 -190 0 1 {name=l59 sig_type=std_logic lab=YN}
C {lab_pin.sym} 20 -220 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Y follower, 50 uA} -60 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -220 0 0 {name=M1C l=0.45u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -250 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -220 0 0 {name=l62 sig_type=std_logic lab=YP}
C {lab_pin.sym} 280 -190 0 1 {name=l63 sig_type=std_logic lab=Q1C}
C {lab_pin.sym} 280 -220 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {cascode, gate on YP keeps VCE(Q1) near 1 V} 200 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -220 0 0 {name=MN1 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -250 0 1 {name=l65 sig_type=std_logic lab=YN}
C {lab_pin.sym} 500 -220 0 0 {name=l66 sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 -190 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Q1 sink 1:1 with MB0, low VDSAT for cold headroom} 460 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -220 0 0 {name=M2 l=0.45u w=16u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -190 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -220 0 0 {name=l70 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 800 -250 0 1 {name=l71 sig_type=std_logic lab=YP}
C {lab_pin.sym} 800 -220 0 1 {name=l72 sig_type=std_logic lab=YP}
T {Y follower, 100 uA so YP drives Q3 stiffly} 720 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -220 0 0 {name=MSY l=1u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -190 0 1 {name=l73 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1020 -220 0 0 {name=l74 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 -250 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -220 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {100 uA source for M2, DC only} 980 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1300 -220 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1320 -250 0 1 {name=l77 sig_type=std_logic lab=Q3C}
C {lab_pin.sym} 1280 -220 0 0 {name=l78 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1320 -190 0 1 {name=l79 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 1320 -220 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {output npn near peak fT, 500 uA sets R_X} 1240 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -220 0 0 {name=M4 l=0.45u w=88u ng=16 m=1 as=18.37p ad=16.72p ps=105.7u pd=94.08u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -190 0 1 {name=l81 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 1540 -220 0 0 {name=l82 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1580 -250 0 1 {name=l83 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 1580 -220 0 1 {name=l84 sig_type=std_logic lab=RFIN}
T {output PMOS, W trimmed for 500 uA} 1500 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1820 -220 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1840 -250 0 1 {name=l85 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1800 -220 0 0 {name=l86 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1840 -190 0 1 {name=l87 sig_type=std_logic lab=Q3C}
C {lab_pin.sym} 1840 -220 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {Q3 cascode, base at VDD - 0.15 V caps VCE(Q3)} 1760 -175 0 0 0.25 0.25 {}
T {Q3 half to Z: lv mirror, switched in the source leg} -40 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MSD l=0.45u w=40u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 150 0 1 {name=l89 sig_type=std_logic lab=DS}
C {lab_pin.sym} -20 120 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 120 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {always-on replica of the unit switches} -60 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MLD l=0.18u w=44u ng=8 m=1 as=10.01p ad=8.36p ps=58.64u pd=47.04u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 150 0 1 {name=l93 sig_type=std_logic lab=DP}
C {lab_pin.sym} 240 120 0 0 {name=l94 sig_type=std_logic lab=DP}
C {lab_pin.sym} 280 90 0 1 {name=l95 sig_type=std_logic lab=DS}
C {lab_pin.sym} 280 120 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {mirror diode, 4 units} 200 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 120 0 0 {name=MS0 l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 150 0 1 {name=l97 sig_type=std_logic lab=US0}
C {lab_pin.sym} 500 120 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 90 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 120 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {unit 0 always on Z} 460 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=ML0 l=0.18u w=11u ng=2 m=1 as=3.74p ad=2.09p ps=23.36u pd=11.76u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 150 0 1 {name=l101 sig_type=std_logic lab=UD0}
C {lab_pin.sym} 760 120 0 0 {name=l102 sig_type=std_logic lab=DP}
C {lab_pin.sym} 800 90 0 1 {name=l103 sig_type=std_logic lab=US0}
C {lab_pin.sym} 800 120 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {unit, 125 uA, L for ro against the cascode input} 720 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 910 260 0 0 {name=MC0 l=0.45u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 930 290 0 1 {name=l105 sig_type=std_logic lab=Z}
C {lab_pin.sym} 890 260 0 0 {name=l106 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 930 230 0 1 {name=l107 sig_type=std_logic lab=UD0}
C {lab_pin.sym} 930 260 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {own cascode per unit keeps its pole fixed} 850 305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 120 0 0 {name=MS1 l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 150 0 1 {name=l109 sig_type=std_logic lab=US1}
C {lab_pin.sym} 1020 120 0 0 {name=l110 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1060 90 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 120 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {unit switch} 980 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=ML1 l=0.18u w=11u ng=2 m=1 as=3.74p ad=2.09p ps=23.36u pd=11.76u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 150 0 1 {name=l113 sig_type=std_logic lab=UD1}
C {lab_pin.sym} 1280 120 0 0 {name=l114 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1320 90 0 1 {name=l115 sig_type=std_logic lab=US1}
C {lab_pin.sym} 1320 120 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {unit, 125 uA, L for ro against the cascode input} 1240 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 260 0 0 {name=MC1 l=0.45u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1450 290 0 1 {name=l117 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1410 260 0 0 {name=l118 sig_type=std_logic lab=GZ1}
C {lab_pin.sym} 1450 230 0 1 {name=l119 sig_type=std_logic lab=UD1}
C {lab_pin.sym} 1450 260 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {own cascode per unit keeps its pole fixed} 1370 305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -380 0 0 {name=MG1 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3060 -350 0 1 {name=l121 sig_type=std_logic lab=GZ1}
C {lab_pin.sym} 3020 -380 0 0 {name=l122 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 3060 -410 0 1 {name=l123 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 3060 -380 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {passes VCASP when on} 2980 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -380 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -350 0 1 {name=l125 sig_type=std_logic lab=GZ1}
C {lab_pin.sym} 3280 -380 0 0 {name=l126 sig_type=std_logic lab=ENF0}
C {lab_pin.sym} 3320 -410 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -380 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {cascode off when dumped} 3240 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3820 -380 0 0 {name=CG1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3820 -410 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -350 0 1 {name=l130 sig_type=std_logic lab=GZ1}
T {AC ground for the switched cascode gate} 3760 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -380 0 0 {name=MK1 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3580 -350 0 1 {name=l131 sig_type=std_logic lab=UD1}
C {lab_pin.sym} 3540 -380 0 0 {name=l132 sig_type=std_logic lab=ENF0}
C {lab_pin.sym} 3580 -410 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -380 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {keeper, lv drain at VDD when off} 3500 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 120 0 0 {name=MS2 l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 150 0 1 {name=l135 sig_type=std_logic lab=US2}
C {lab_pin.sym} 1540 120 0 0 {name=l136 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1580 90 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 120 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {unit switch} 1500 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 120 0 0 {name=ML2 l=0.18u w=11u ng=2 m=1 as=3.74p ad=2.09p ps=23.36u pd=11.76u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 150 0 1 {name=l139 sig_type=std_logic lab=UD2}
C {lab_pin.sym} 1800 120 0 0 {name=l140 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1840 90 0 1 {name=l141 sig_type=std_logic lab=US2}
C {lab_pin.sym} 1840 120 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {unit, 125 uA, L for ro against the cascode input} 1760 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 260 0 0 {name=MC2 l=0.45u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1970 290 0 1 {name=l143 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1930 260 0 0 {name=l144 sig_type=std_logic lab=GZ2}
C {lab_pin.sym} 1970 230 0 1 {name=l145 sig_type=std_logic lab=UD2}
C {lab_pin.sym} 1970 260 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {own cascode per unit keeps its pole fixed} 1890 305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 -380 0 0 {name=MG2 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4100 -350 0 1 {name=l147 sig_type=std_logic lab=GZ2}
C {lab_pin.sym} 4060 -380 0 0 {name=l148 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 4100 -410 0 1 {name=l149 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 4100 -380 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {passes VCASP when on} 4020 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -380 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4360 -350 0 1 {name=l151 sig_type=std_logic lab=GZ2}
C {lab_pin.sym} 4320 -380 0 0 {name=l152 sig_type=std_logic lab=ENF1}
C {lab_pin.sym} 4360 -410 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 -380 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {cascode off when dumped} 4280 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4860 -380 0 0 {name=CG2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 4860 -410 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4860 -350 0 1 {name=l156 sig_type=std_logic lab=GZ2}
T {AC ground for the switched cascode gate} 4800 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -380 0 0 {name=MK2 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -350 0 1 {name=l157 sig_type=std_logic lab=UD2}
C {lab_pin.sym} 4580 -380 0 0 {name=l158 sig_type=std_logic lab=ENF1}
C {lab_pin.sym} 4620 -410 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 -380 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {keeper, lv drain at VDD when off} 4540 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 120 0 0 {name=MS3 l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 150 0 1 {name=l161 sig_type=std_logic lab=US3}
C {lab_pin.sym} 2060 120 0 0 {name=l162 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2100 90 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 120 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {unit switch} 2020 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 120 0 0 {name=ML3 l=0.18u w=11u ng=2 m=1 as=3.74p ad=2.09p ps=23.36u pd=11.76u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2360 150 0 1 {name=l165 sig_type=std_logic lab=UD3}
C {lab_pin.sym} 2320 120 0 0 {name=l166 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2360 90 0 1 {name=l167 sig_type=std_logic lab=US3}
C {lab_pin.sym} 2360 120 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {unit, 125 uA, L for ro against the cascode input} 2280 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2470 260 0 0 {name=MC3 l=0.45u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2490 290 0 1 {name=l169 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2450 260 0 0 {name=l170 sig_type=std_logic lab=GZ3}
C {lab_pin.sym} 2490 230 0 1 {name=l171 sig_type=std_logic lab=UD3}
C {lab_pin.sym} 2490 260 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {own cascode per unit keeps its pole fixed} 2410 305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -380 0 0 {name=MG3 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5140 -350 0 1 {name=l173 sig_type=std_logic lab=GZ3}
C {lab_pin.sym} 5100 -380 0 0 {name=l174 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 5140 -410 0 1 {name=l175 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 5140 -380 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {passes VCASP when on} 5060 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 -380 0 0 {name=MH3 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5400 -350 0 1 {name=l177 sig_type=std_logic lab=GZ3}
C {lab_pin.sym} 5360 -380 0 0 {name=l178 sig_type=std_logic lab=ENF2}
C {lab_pin.sym} 5400 -410 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5400 -380 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {cascode off when dumped} 5320 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5900 -380 0 0 {name=CG3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 5900 -410 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5900 -350 0 1 {name=l182 sig_type=std_logic lab=GZ3}
T {AC ground for the switched cascode gate} 5840 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 -380 0 0 {name=MK3 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5660 -350 0 1 {name=l183 sig_type=std_logic lab=UD3}
C {lab_pin.sym} 5620 -380 0 0 {name=l184 sig_type=std_logic lab=ENF2}
C {lab_pin.sym} 5660 -410 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5660 -380 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {keeper, lv drain at VDD when off} 5580 -335 0 0 0.25 0.25 {}
T {M4 half: npn mirror, emitter switches pick Z or ZDUMP} -40 300 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 380 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 350 0 1 {name=l187 sig_type=std_logic lab=ND4}
C {lab_pin.sym} -20 380 0 0 {name=l188 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 20 410 0 1 {name=l189 sig_type=std_logic lab=EDS}
C {lab_pin.sym} 20 380 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {mirror diode, 4 units} -60 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 380 0 0 {name=MND l=0.45u w=20u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 350 0 1 {name=l191 sig_type=std_logic lab=EDS}
C {lab_pin.sym} 240 380 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 410 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 380 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {always-on replica of the emitter switches} 200 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 520 380 0 0 {name=QZ0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 350 0 1 {name=l195 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 500 380 0 0 {name=l196 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 540 410 0 1 {name=l197 sig_type=std_logic lab=EZ0}
C {lab_pin.sym} 540 380 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {unit to Z} 460 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 380 0 0 {name=MZ0 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 350 0 1 {name=l199 sig_type=std_logic lab=EZ0}
C {lab_pin.sym} 760 380 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 410 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 380 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {gate at 0 or VDD, matches MND} 720 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1040 380 0 0 {name=QU0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 350 0 1 {name=l203 sig_type=std_logic lab=NU}
C {lab_pin.sym} 1020 380 0 0 {name=l204 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 1060 410 0 1 {name=l205 sig_type=std_logic lab=EU0}
C {lab_pin.sym} 1060 380 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {unit to dump} 980 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 380 0 0 {name=MU0 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 350 0 1 {name=l207 sig_type=std_logic lab=EU0}
C {lab_pin.sym} 1280 380 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 410 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 380 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {off for unit 0} 1240 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1560 380 0 0 {name=QZ1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 350 0 1 {name=l211 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1540 380 0 0 {name=l212 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 1580 410 0 1 {name=l213 sig_type=std_logic lab=EZ1}
C {lab_pin.sym} 1580 380 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {unit to Z} 1500 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 380 0 0 {name=MZ1 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 350 0 1 {name=l215 sig_type=std_logic lab=EZ1}
C {lab_pin.sym} 1800 380 0 0 {name=l216 sig_type=std_logic lab=ENF0}
C {lab_pin.sym} 1840 410 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 380 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {gate at 0 or VDD, matches MND} 1760 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2080 380 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 350 0 1 {name=l219 sig_type=std_logic lab=NU}
C {lab_pin.sym} 2060 380 0 0 {name=l220 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 2100 410 0 1 {name=l221 sig_type=std_logic lab=EU1}
C {lab_pin.sym} 2100 380 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {unit to dump} 2020 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 380 0 0 {name=MU1 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2360 350 0 1 {name=l223 sig_type=std_logic lab=EU1}
C {lab_pin.sym} 2320 380 0 0 {name=l224 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 2360 410 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 380 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {dump switch} 2280 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2600 380 0 0 {name=QZ2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 350 0 1 {name=l227 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 2580 380 0 0 {name=l228 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 2620 410 0 1 {name=l229 sig_type=std_logic lab=EZ2}
C {lab_pin.sym} 2620 380 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {unit to Z} 2540 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 380 0 0 {name=MZ2 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 350 0 1 {name=l231 sig_type=std_logic lab=EZ2}
C {lab_pin.sym} 2840 380 0 0 {name=l232 sig_type=std_logic lab=ENF1}
C {lab_pin.sym} 2880 410 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 380 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {gate at 0 or VDD, matches MND} 2800 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3120 380 0 0 {name=QU2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 350 0 1 {name=l235 sig_type=std_logic lab=NU}
C {lab_pin.sym} 3100 380 0 0 {name=l236 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 3140 410 0 1 {name=l237 sig_type=std_logic lab=EU2}
C {lab_pin.sym} 3140 380 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {unit to dump} 3060 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 380 0 0 {name=MU2 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3400 350 0 1 {name=l239 sig_type=std_logic lab=EU2}
C {lab_pin.sym} 3360 380 0 0 {name=l240 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 3400 410 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 380 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {dump switch} 3320 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3640 380 0 0 {name=QZ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3660 350 0 1 {name=l243 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 3620 380 0 0 {name=l244 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 3660 410 0 1 {name=l245 sig_type=std_logic lab=EZ3}
C {lab_pin.sym} 3660 380 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {unit to Z} 3580 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 380 0 0 {name=MZ3 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 350 0 1 {name=l247 sig_type=std_logic lab=EZ3}
C {lab_pin.sym} 3880 380 0 0 {name=l248 sig_type=std_logic lab=ENF2}
C {lab_pin.sym} 3920 410 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 380 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {gate at 0 or VDD, matches MND} 3840 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4160 380 0 0 {name=QU3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4180 350 0 1 {name=l251 sig_type=std_logic lab=NU}
C {lab_pin.sym} 4140 380 0 0 {name=l252 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 4180 410 0 1 {name=l253 sig_type=std_logic lab=EU3}
C {lab_pin.sym} 4180 380 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {unit to dump} 4100 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 380 0 0 {name=MU3 l=0.45u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4440 350 0 1 {name=l255 sig_type=std_logic lab=EU3}
C {lab_pin.sym} 4400 380 0 0 {name=l256 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 4440 410 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4440 380 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {dump switch} 4360 425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4700 380 0 0 {name=QCZ model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 4720 350 0 1 {name=l259 sig_type=std_logic lab=Z}
C {lab_pin.sym} 4680 380 0 0 {name=l260 sig_type=std_logic lab=VBZ}
C {lab_pin.sym} 4720 410 0 1 {name=l261 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 4720 380 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {Z cascode, NZ near 0.5 V} 4640 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 380 0 0 {name=MCU l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4980 350 0 1 {name=l263 sig_type=std_logic lab=ZDUMP}
C {lab_pin.sym} 4940 380 0 0 {name=l264 sig_type=std_logic lab=VBZ}
C {lab_pin.sym} 4980 410 0 1 {name=l265 sig_type=std_logic lab=NU}
C {lab_pin.sym} 4980 380 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {dump cascode, hv so ZDUMP may sit at VDD} 4900 425 0 0 0.25 0.25 {}
T {Enables to 0 / VDD levels} -40 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MI0 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l267 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} -20 640 0 0 {name=l268 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 20 670 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {pulls ENB low at 1.08 V} -60 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 640 0 0 {name=MP0 l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 670 0 1 {name=l271 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 240 640 0 0 {name=l272 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 610 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 640 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {2.5 uA pull-up} 200 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 640 0 0 {name=MJ0 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 610 0 1 {name=l275 sig_type=std_logic lab=ENF0}
C {lab_pin.sym} 500 640 0 0 {name=l276 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 540 670 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 640 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {second inversion} 460 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 640 0 0 {name=MQ0 l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 670 0 1 {name=l279 sig_type=std_logic lab=ENF0}
C {lab_pin.sym} 760 640 0 0 {name=l280 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 610 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 640 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {2.5 uA pull-up} 720 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 610 0 1 {name=l283 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1020 640 0 0 {name=l284 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1060 670 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 640 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {pulls ENB low at 1.08 V} 980 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 640 0 0 {name=MP1 l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 670 0 1 {name=l287 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1280 640 0 0 {name=l288 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1320 610 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 640 0 1 {name=l290 sig_type=std_logic lab=VDD}
T {2.5 uA pull-up} 1240 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MJ1 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 610 0 1 {name=l291 sig_type=std_logic lab=ENF1}
C {lab_pin.sym} 1540 640 0 0 {name=l292 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1580 670 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 640 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {second inversion} 1500 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 640 0 0 {name=MQ1 l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 670 0 1 {name=l295 sig_type=std_logic lab=ENF1}
C {lab_pin.sym} 1800 640 0 0 {name=l296 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1840 610 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 640 0 1 {name=l298 sig_type=std_logic lab=VDD}
T {2.5 uA pull-up} 1760 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 640 0 0 {name=MI2 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 610 0 1 {name=l299 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2060 640 0 0 {name=l300 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 2100 670 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 640 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {pulls ENB low at 1.08 V} 2020 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 640 0 0 {name=MP2 l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2360 670 0 1 {name=l303 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2320 640 0 0 {name=l304 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2360 610 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 640 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {2.5 uA pull-up} 2280 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 640 0 0 {name=MJ2 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 610 0 1 {name=l307 sig_type=std_logic lab=ENF2}
C {lab_pin.sym} 2580 640 0 0 {name=l308 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2620 670 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 640 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {second inversion} 2540 685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 640 0 0 {name=MQ2 l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 670 0 1 {name=l311 sig_type=std_logic lab=ENF2}
C {lab_pin.sym} 2840 640 0 0 {name=l312 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2880 610 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 640 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {2.5 uA pull-up} 2800 685 0 0 0.25 0.25 {}
T {Wire load estimates} -40 820 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW0 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l315 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 0 930 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l317 sig_type=std_logic lab=YP}
C {lab_pin.sym} 200 930 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l319 sig_type=std_logic lab=YN}
C {lab_pin.sym} 400 930 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l321 sig_type=std_logic lab=Q3C}
C {lab_pin.sym} 600 930 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l323 sig_type=std_logic lab=DP}
C {lab_pin.sym} 800 930 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l325 sig_type=std_logic lab=UD0}
C {lab_pin.sym} 1000 930 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l327 sig_type=std_logic lab=ND4}
C {lab_pin.sym} 1200 930 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 870 0 1 {name=l329 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1400 930 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l331 sig_type=std_logic lab=NU}
C {lab_pin.sym} 1600 930 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l333 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1800 930 0 1 {name=l334 sig_type=std_logic lab=VSS}
