v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=Y}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=ZN}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=ZP}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -620 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MN1 l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 2 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -570 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -600 2 0 {name=l4 lab=VSS}
T {bias diode, I0 = 50 uA} -40 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MN2 l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -630 2 0 {name=l5 lab=E1}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 -570 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -600 2 0 {name=l8 lab=VSS}
T {Q1 emitter sink, I0} 260 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MN3 l=1u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -630 2 0 {name=l9 lab=PB}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 -570 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -600 2 0 {name=l12 lab=VSS}
T {I0/4 into the PMOS reference} 560 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MP1 l=1u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -570 2 0 {name=l13 lab=PB}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 920 -630 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 -600 2 0 {name=l16 lab=VDD}
T {PMOS reference diode} 860 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MP2 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -570 2 0 {name=l17 lab=E2}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1220 -630 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -600 2 0 {name=l20 lab=VDD}
T {M2 source feed, I0/2; narrow to keep E2 light} 1160 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -630 2 0 {name=l21 lab=X}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 1520 -570 2 0 {name=l23 lab=E1}
C {lab_pin.sym} 1520 -600 2 0 {name=l24 lab=VSS}
T {Y follower, collector on the X rail (VCE near 1 V)} 1460 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=M2 l=0.45u w=16u ng=2 m=1 as=5.44p ad=3.04p ps=33.4u pd=16.8u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -310 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} -20 -340 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 20 -370 2 0 {name=l27 lab=E2}
C {lab_pin.sym} 20 -340 2 0 {name=l28 lab=E2}
T {Y follower of the loop, bulk on source to track M4} -40 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 -340 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -370 2 0 {name=l29 lab=ZN}
C {lab_pin.sym} 280 -340 0 0 {name=l30 lab=E2}
C {lab_pin.sym} 320 -310 2 0 {name=l31 lab=X}
C {lab_pin.sym} 320 -340 2 0 {name=l32 lab=VSS}
T {npn half of X, collector is ZN} 260 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -340 0 0 {name=M4 l=0.45u w=16u ng=2 m=1 as=5.44p ad=3.04p ps=33.4u pd=16.8u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -310 2 0 {name=l33 lab=ZP}
C {lab_pin.sym} 580 -340 0 0 {name=l34 lab=E1}
C {lab_pin.sym} 620 -370 2 0 {name=l35 lab=X}
C {lab_pin.sym} 620 -340 2 0 {name=l36 lab=X}
T {PMOS half of X, sized as M2} 560 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 900 -340 0 0 {name=RK1 w=0.5e-6 l=307e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -370 2 0 {name=l37 lab=E1}
C {lab_pin.sym} 900 -310 2 0 {name=l38 lab=X}
T {1M keeper: holds M4 off in a disabled unit, under 1 uA when on} 860 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -340 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -370 2 0 {name=l39 lab=E1}
C {lab_pin.sym} 1200 -310 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -340 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -370 2 0 {name=l41 lab=E2}
C {lab_pin.sym} 1500 -310 2 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -80 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -110 2 0 {name=l43 lab=X}
C {lab_pin.sym} 0 -50 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -80 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 -110 2 0 {name=l45 lab=Y}
C {lab_pin.sym} 300 -50 2 0 {name=l46 lab=VSS}
T {Unit conveyor: npn13G2 / sg13_hv_pmos translinear loop, X current split into ZN (npn) and ZP (PMOS)} -400 -900 0 0 0.25 0.25 {}
T {R_X about 0.5 kohm at I0 = 50 uA; outputs are direct device terminals so the fast path has no mirror} -400 -930 0 0 0.25 0.25 {}
