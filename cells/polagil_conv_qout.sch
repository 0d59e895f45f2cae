v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=ZN}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=B}
C {opin.sym} -400 -740 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=VCP}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 2 0 {name=l1 lab=DL}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -570 2 0 {name=l3 lab=ZN}
C {lab_pin.sym} 20 -600 2 0 {name=l4 lab=VSS}
T {cascode, gate at VDD, limits VCE of the slice's Q3} -40 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 as=0.18p ad=0.18p ps=2.36u pd=2.36u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -570 2 0 {name=l5 lab=DL}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=DL}
C {lab_pin.sym} 320 -630 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -600 2 0 {name=l8 lab=VDD}
T {lv diode} 260 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 as=0.18p ad=0.18p ps=2.36u pd=2.36u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -570 2 0 {name=l9 lab=D1}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=DL}
C {lab_pin.sym} 620 -630 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -600 2 0 {name=l12 lab=VDD}
T {lv output for the damping path} 560 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MC1 l=0.4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -570 2 0 {name=l13 lab=NE}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 920 -630 2 0 {name=l15 lab=D1}
C {lab_pin.sym} 920 -600 2 0 {name=l16 lab=VDD}
T {cascode under ML2} 860 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -630 2 0 {name=l17 lab=NE}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=NE}
C {lab_pin.sym} 1220 -570 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 -600 2 0 {name=l20 lab=VSS}
T {npn diode} 1160 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 -600 0 0 {name=RF w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -630 2 0 {name=l21 lab=NE}
C {lab_pin.sym} 1500 -570 2 0 {name=l22 lab=NB}
T {50 kohm with CF: the sink follows only DC} 1460 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -340 0 0 {name=CF w=25.8e-6 l=25.8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -370 2 0 {name=l23 lab=NB}
C {lab_pin.sym} 0 -310 2 0 {name=l24 lab=VSS}
T {1 pF, corner near 3 MHz} -40 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 -340 0 0 {name=QO model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -370 2 0 {name=l25 lab=B}
C {lab_pin.sym} 280 -340 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 320 -310 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 -340 2 0 {name=l28 lab=VSS}
T {DC sink on B matching the slice's PMOS half, VCE = B} 260 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -340 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 as=0.18p ad=0.18p ps=2.36u pd=2.36u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -310 2 0 {name=l29 lab=D2}
C {lab_pin.sym} 580 -340 0 0 {name=l30 lab=DL}
C {lab_pin.sym} 620 -370 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -340 2 0 {name=l32 lab=VDD}
T {lv output for the band-pass copy} 560 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -340 0 0 {name=MC2 l=0.4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -310 2 0 {name=l33 lab=OUT}
C {lab_pin.sym} 880 -340 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 920 -370 2 0 {name=l35 lab=D2}
C {lab_pin.sym} 920 -340 2 0 {name=l36 lab=VDD}
T {cascode under ML3} 860 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -340 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -370 2 0 {name=l37 lab=DL}
C {lab_pin.sym} 1200 -310 2 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -340 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -370 2 0 {name=l39 lab=NE}
C {lab_pin.sym} 1500 -310 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -80 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -110 2 0 {name=l41 lab=B}
C {lab_pin.sym} 0 -50 2 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -80 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 -110 2 0 {name=l43 lab=OUT}
C {lab_pin.sym} 300 -50 2 0 {name=l44 lab=VSS}
T {Q slice output: copies the band-pass current to OUT and sinks the PMOS half's DC from B} -400 -900 0 0 0.25 0.25 {}
T {The sink is low-pass filtered because the two-mirror path lags by more than 90 degrees near 400 MHz and cancelled the damping} -400 -930 0 0 0.25 0.25 {}
