v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=ZN}
C {ipin.sym} -400 -770 0 0 {name=p2 lab=ZP}
C {opin.sym} -400 -740 0 0 {name=p3 lab=Z}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=VCP}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 as=0.18p ad=0.18p ps=2.36u pd=2.36u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -570 2 0 {name=l1 lab=ZN}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ZN}
C {lab_pin.sym} 20 -630 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 2 0 {name=l4 lab=VDD}
T {lv diode: fast, VSG near 0.5 V} -40 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 as=0.18p ad=0.18p ps=2.36u pd=2.36u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -570 2 0 {name=l5 lab=DZ}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=ZN}
C {lab_pin.sym} 320 -630 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -600 2 0 {name=l8 lab=VDD}
T {lv output, drain held one VSG below VDD} 260 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MC1 l=0.4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -570 2 0 {name=l9 lab=Z}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 620 -630 2 0 {name=l11 lab=DZ}
C {lab_pin.sym} 620 -600 2 0 {name=l12 lab=VDD}
T {cascode keeps ML2 under 1 V} 560 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 -600 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -630 2 0 {name=l13 lab=ZP}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=ZP}
C {lab_pin.sym} 920 -570 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -600 2 0 {name=l16 lab=VSS}
T {npn diode for the PMOS half} 860 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=QO model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -630 2 0 {name=l17 lab=Z}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=ZP}
C {lab_pin.sym} 1220 -570 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 -600 2 0 {name=l20 lab=VSS}
T {npn output, VCE = Z (about 1.4 V)} 1160 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -600 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -630 2 0 {name=l21 lab=ZN}
C {lab_pin.sym} 1500 -570 2 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -340 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -370 2 0 {name=l23 lab=ZP}
C {lab_pin.sym} 0 -310 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -340 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -370 2 0 {name=l25 lab=Z}
C {lab_pin.sym} 300 -310 2 0 {name=l26 lab=VSS}
T {Z+ output stage of a unit conveyor (INT2 and the feedback units)} -400 -900 0 0 0.25 0.25 {}
