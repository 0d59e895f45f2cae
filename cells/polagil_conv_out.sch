v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=RFOUT}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VREF_OUT}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
T {Ports} -420 -660 0 0 0.4 0.4 {}
T {Load resistor} -400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -300 -220 0 0 {name=RL w=4u l=2.04u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -250 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} -300 -190 0 1 {name=l8 sig_type=std_logic lab=VREF_OUT}
T {R_L about 150 ohm, 0 dB RFIN to RFOUT at |A| = 3} -360 -175 0 0 0.25 0.25 {}
T {Bias from IB} -40 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -560 0 0 {name=MB0 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -590 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 -560 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -530 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {IB diode, 50 uA, long L for matching} -60 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -560 0 0 {name=MB1 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -590 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 240 -560 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 -530 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -560 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1/5 of IB for the PMOS line} 200 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -560 0 0 {name=MB2 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -530 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -560 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 -590 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -560 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS line diode, 10 uA} 460 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -560 0 0 {name=MB6 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -590 0 1 {name=l21 sig_type=std_logic lab=GC}
C {lab_pin.sym} 760 -560 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 800 -530 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -560 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {10 uA through RGC} 720 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 -560 0 0 {name=RGC w=0.5u l=28.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -590 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -530 0 1 {name=l26 sig_type=std_logic lab=GC}
T {VDD - 0.15 V for the Q3 cascode base} 980 -515 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -560 0 0 {name=CGC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -590 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -530 0 1 {name=l28 sig_type=std_logic lab=GC}
T {holds GC against Q3C swing} 1240 -515 0 0 0.25 0.25 {}
T {Translinear loop} -40 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -220 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -250 0 1 {name=l29 sig_type=std_logic lab=Q1C}
C {lab_pin.sym} -20 -220 0 0 {name=l30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -190 0 1 {name=l31 sig_type=std_logic lab=YN}
C {lab_pin.sym} 20 -220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Y follower, 50 uA} -60 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -220 0 0 {name=M1C l=0.45u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -250 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -220 0 0 {name=l34 sig_type=std_logic lab=YP}
C {lab_pin.sym} 280 -190 0 1 {name=l35 sig_type=std_logic lab=Q1C}
C {lab_pin.sym} 280 -220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cascode, gate on YP keeps VCE(Q1) near 1 V} 200 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -220 0 0 {name=MN1 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -250 0 1 {name=l37 sig_type=std_logic lab=YN}
C {lab_pin.sym} 500 -220 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 -190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Q1 sink 1:1 with MB0, low VDSAT for cold headroom} 460 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -220 0 0 {name=M2 l=0.45u w=16u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -190 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -220 0 0 {name=l42 sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 -250 0 1 {name=l43 sig_type=std_logic lab=YP}
C {lab_pin.sym} 800 -220 0 1 {name=l44 sig_type=std_logic lab=YP}
T {Y follower, 100 uA so YP drives Q3 stiffly} 720 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -220 0 0 {name=MSY l=1u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -190 0 1 {name=l45 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1020 -220 0 0 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 -250 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -220 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {100 uA source for M2, DC only} 980 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1300 -220 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1320 -250 0 1 {name=l49 sig_type=std_logic lab=Q3C}
C {lab_pin.sym} 1280 -220 0 0 {name=l50 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1320 -190 0 1 {name=l51 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 1320 -220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {output npn near peak fT, 500 uA sets R_X} 1240 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -220 0 0 {name=M4 l=0.45u w=88u ng=16 m=1 as=18.37p ad=16.72p ps=105.7u pd=94.08u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -190 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -220 0 0 {name=l54 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1580 -250 0 1 {name=l55 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 1580 -220 0 1 {name=l56 sig_type=std_logic lab=RFOUT}
T {output PMOS, W trimmed for 500 uA} 1500 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1820 -220 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1840 -250 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -220 0 0 {name=l58 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1840 -190 0 1 {name=l59 sig_type=std_logic lab=Q3C}
C {lab_pin.sym} 1840 -220 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Q3 cascode, VCE near 1 V at any VDD} 1760 -175 0 0 0.25 0.25 {}
T {Wire load estimates} -40 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l61 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 150 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 120 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 90 0 1 {name=l63 sig_type=std_logic lab=YP}
C {lab_pin.sym} 200 150 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 120 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 90 0 1 {name=l65 sig_type=std_logic lab=YN}
C {lab_pin.sym} 400 150 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 120 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 90 0 1 {name=l67 sig_type=std_logic lab=Q3C}
C {lab_pin.sym} 600 150 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 120 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l69 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 800 150 0 1 {name=l70 sig_type=std_logic lab=VSS}
