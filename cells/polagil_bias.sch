v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ports in symbol order} -420 -650 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IPTAT}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=IQ}
C {opin.sym} -250 -540 0 0 {name=p3 lab=VCM_CORE}
C {opin.sym} -250 -510 0 0 {name=p4 lab=VCM_HI}
C {opin.sym} -250 -480 0 0 {name=p5 lab=VCP}
C {opin.sym} -250 -450 0 0 {name=p6 lab=VREF_IN}
C {opin.sym} -250 -420 0 0 {name=p7 lab=VREF_OUT}
C {opin.sym} -250 -390 0 0 {name=p8 lab=IB_IN}
C {opin.sym} -250 -360 0 0 {name=p9 lab=IB_INT1}
C {opin.sym} -250 -330 0 0 {name=p10 lab=IB_INT2}
C {opin.sym} -250 -300 0 0 {name=p11 lab=IB_FB}
C {opin.sym} -250 -270 0 0 {name=p12 lab=IB_OUT}
C {opin.sym} -250 -240 0 0 {name=p13 lab=IQ_Q}
C {iopin.sym} -250 -210 0 0 {name=p14 lab=VDD}
C {iopin.sym} -250 -180 0 0 {name=p15 lab=VSS}
T {PTAT fan-out} 0 -650 0 0 0.3 0.3 {}
T {Plain long-L mirrors: 3.0 to 3.6 V moves an output by under 1%, so no cascode} 0 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -500 0 0 {name=MN1 l=4u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -500 0 0 {name=l23 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 60 -470 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -530 2 0 {name=l25 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 60 -500 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {IPTAT diode, L=4u for matching} 120 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -380 0 0 {name=MN2 l=4u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -380 0 0 {name=l29 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 60 -350 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -410 2 0 {name=l31 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 -380 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {1:1 sink for the PMOS reference} 120 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -260 0 0 {name=MP1 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -260 0 0 {name=l35 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 -290 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -230 2 0 {name=l37 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 -260 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {PMOS reference, 50 uA at VSG about 1.1 V} 120 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -140 0 0 {name=MP2 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -140 0 0 {name=l41 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 -170 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -110 2 0 {name=l43 sig_type=std_logic lab=IB_IN}
C {lab_pin.sym} 60 -140 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {unit output, L=4u for output resistance} 120 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -20 0 0 {name=MP3 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -20 0 0 {name=l47 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 -50 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 10 2 0 {name=l49 sig_type=std_logic lab=IB_INT1}
C {lab_pin.sym} 60 -20 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 100 0 0 {name=MP4 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 100 0 0 {name=l52 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 70 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 130 2 0 {name=l54 sig_type=std_logic lab=IB_INT2}
C {lab_pin.sym} 60 100 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 220 0 0 {name=MP5 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 220 0 0 {name=l57 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 190 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 250 2 0 {name=l59 sig_type=std_logic lab=IB_FB}
C {lab_pin.sym} 60 220 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 340 0 0 {name=MP6 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 340 0 0 {name=l62 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 310 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 370 2 0 {name=l64 sig_type=std_logic lab=IB_OUT}
C {lab_pin.sym} 60 340 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 460 0 0 {name=MP7 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 460 0 0 {name=l67 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 430 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 490 2 0 {name=l69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 60 460 2 0 {name=l70 sig_type=std_logic lab=VDD}
T {OTA tail, two units (100 uA)} 120 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 580 0 0 {name=MP8 l=4u w=80u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 580 0 0 {name=l73 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 60 550 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 610 2 0 {name=l75 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 60 580 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {IQ fan-out} 500 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -500 0 0 {name=MN3 l=4u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -500 0 0 {name=l79 sig_type=std_logic lab=IQ}
C {lab_pin.sym} 560 -470 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -530 2 0 {name=l81 sig_type=std_logic lab=IQ}
C {lab_pin.sym} 560 -500 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {IQ diode, unit at 1/5 width} 620 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -380 0 0 {name=MN4 l=4u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -380 0 0 {name=l85 sig_type=std_logic lab=IQ}
C {lab_pin.sym} 560 -350 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -410 2 0 {name=l87 sig_type=std_logic lab=QGATE}
C {lab_pin.sym} 560 -380 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -260 0 0 {name=MP9 l=4u w=16u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -260 0 0 {name=l90 sig_type=std_logic lab=QGATE}
C {lab_pin.sym} 560 -290 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -230 2 0 {name=l92 sig_type=std_logic lab=QGATE}
C {lab_pin.sym} 560 -260 2 0 {name=l93 sig_type=std_logic lab=VDD}
T {same density as the 50 uA unit} 620 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -140 0 0 {name=MP10 l=4u w=16u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -140 0 0 {name=l96 sig_type=std_logic lab=QGATE}
C {lab_pin.sym} 560 -170 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -110 2 0 {name=l98 sig_type=std_logic lab=IQ_Q}
C {lab_pin.sym} 560 -140 2 0 {name=l99 sig_type=std_logic lab=VDD}
T {Reference divider: REF at 0.45 VDD, REF_HI at 0.62 VDD} 500 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 540 120 0 0 {name=R1 w=0.5u l=489u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 90 2 0 {name=l1001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 150 2 0 {name=l1002 sig_type=std_logic lab=REF_HI}
T {upper leg} 620 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 540 240 0 0 {name=R6 w=0.5u l=219u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 210 2 0 {name=l1003 sig_type=std_logic lab=REF_HI}
C {lab_pin.sym} 540 270 2 0 {name=l1004 sig_type=std_logic lab=REF}
T {middle leg} 620 220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 540 360 0 0 {name=R2 w=0.5u l=584u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 330 2 0 {name=l1005 sig_type=std_logic lab=REF}
C {lab_pin.sym} 540 390 2 0 {name=l1006 sig_type=std_logic lab=VSS}
T {lower leg, 5 uA at 3.3 V} 620 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 540 480 0 0 {name=C1 model=cap_cmim w=42.7u l=42.7u m=1 spiceprefix=X}
C {lab_pin.sym} 540 450 2 0 {name=l1007 sig_type=std_logic lab=REF}
C {lab_pin.sym} 540 510 2 0 {name=l1008 sig_type=std_logic lab=VSS}
T {2.75 pF} 620 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 540 600 0 0 {name=C36 model=cap_cmim w=38.6u l=38.6u m=1 spiceprefix=X}
C {lab_pin.sym} 540 570 2 0 {name=l1009 sig_type=std_logic lab=REF}
C {lab_pin.sym} 540 630 2 0 {name=l1010 sig_type=std_logic lab=VDD}
T {2.25 pF} 620 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 540 720 0 0 {name=C22 model=cap_cmim w=35.5u l=35.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 690 2 0 {name=l1011 sig_type=std_logic lab=REF_HI}
C {lab_pin.sym} 540 750 2 0 {name=l1012 sig_type=std_logic lab=VSS}
T {1.9 pF} 620 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 540 840 0 0 {name=C37 model=cap_cmim w=45.3u l=45.3u m=1 spiceprefix=X}
C {lab_pin.sym} 540 810 2 0 {name=l1013 sig_type=std_logic lab=REF_HI}
C {lab_pin.sym} 540 870 2 0 {name=l1014 sig_type=std_logic lab=VDD}
T {3.1 pF} 620 820 0 0 0.15 0.15 {}
T {Each tap has 5 pF, so the divider noise rolls off near 200 kHz. The capacitors are split} 500 920 0 0 0.15 0.15 {}
T {between VDD and VSS in the tap ratio, so a fast supply ramp moves the taps with the divider.} 500 940 0 0 0.15 0.15 {}
T {VCM_CORE buffer: current-mirror OTA, load capacitance is the dominant pole} 1000 -650 0 0 0.3 0.3 {}
T {Output swings 14 x the pair current each way: 1.4 mA sink or source at 27 C} 1000 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -500 0 0 {name=MP11 l=0.5u w=400u ng=40 m=1 as=79p ad=76p ps=435.8u pd=415.2u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -500 0 0 {name=l116 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1060 -530 2 0 {name=l117 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 -470 2 0 {name=l118 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 -500 2 0 {name=l119 sig_type=std_logic lab=TAIL}
T {input pair near weak inversion for gm, own well} 1120 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -380 0 0 {name=MP12 l=0.5u w=400u ng=40 m=1 as=79p ad=76p ps=435.8u pd=415.2u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -380 0 0 {name=l122 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1060 -410 2 0 {name=l123 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 -350 2 0 {name=l124 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 -380 2 0 {name=l125 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -260 0 0 {name=MN5 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -260 0 0 {name=l127 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 -230 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -290 2 0 {name=l129 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 -260 2 0 {name=l130 sig_type=std_logic lab=VSS}
T {load diodes, short L keeps the mirror pole high} 1120 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -140 0 0 {name=MN6 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -140 0 0 {name=l133 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 -110 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -170 2 0 {name=l135 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 -140 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -20 0 0 {name=MN7 l=1u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -20 0 0 {name=l138 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 10 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -50 2 0 {name=l140 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1060 -20 2 0 {name=l141 sig_type=std_logic lab=VSS}
T {crossover to the PMOS side} 1120 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 100 0 0 {name=MP13 l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 100 0 0 {name=l144 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1060 70 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 130 2 0 {name=l146 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1060 100 2 0 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1040 460 0 0 {name=R5 w=1u l=3.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 430 2 0 {name=l149 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 1040 490 2 0 {name=l150 sig_type=std_logic lab=SENSE}
T {1k sense resistor: the stability bench breaks the loop at SENSE} 1120 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MP14 l=0.5u w=560u ng=56 m=1 as=109.4p ad=106.4p ps=601.88u pd=581.28u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 220 0 0 {name=l153 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1060 190 2 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 250 2 0 {name=l155 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 1060 220 2 0 {name=l156 sig_type=std_logic lab=VDD}
T {source leg, 14 units} 1120 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 340 0 0 {name=MN8 l=1u w=140u ng=28 m=1 as=28.1p ad=26.6p ps=161.24u pd=150.64u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 340 0 0 {name=l159 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 370 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 310 2 0 {name=l161 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 1060 340 2 0 {name=l162 sig_type=std_logic lab=VSS}
T {sink leg, 14 units} 1120 320 0 0 0.15 0.15 {}
T {Decoupling and port references} 1500 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -500 0 0 {name=C2[26:0] model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 -530 2 0 {name=l166 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 1540 -470 2 0 {name=l167 sig_type=std_logic lab=VSS}
T {27 x 7.4 pF: 1 mA at 200 MHz moves VCM_CORE about 4 mV} 1620 -520 0 0 0.15 0.15 {}
T {The ports take their reference through an RC from VCM_CORE: their Y inputs draw} 1500 -400 0 0 0.15 0.15 {}
T {almost no current, so a tap costs no supply current and keeps the core return off them} 1500 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1540 -280 0 0 {name=R3 w=1u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -310 2 0 {name=l172 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 1540 -250 2 0 {name=l173 sig_type=std_logic lab=VREF_IN}
T {2k} 1620 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -160 0 0 {name=C3 model=cap_cmim w=81u l=81u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 -190 2 0 {name=l176 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 1540 -130 2 0 {name=l177 sig_type=std_logic lab=VSS}
T {10 pF, 8 MHz corner} 1620 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1540 -40 0 0 {name=R4 w=1u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -70 2 0 {name=l180 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 1540 -10 2 0 {name=l181 sig_type=std_logic lab=VREF_OUT}
T {2k} 1620 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1540 80 0 0 {name=C4 model=cap_cmim w=81u l=81u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 50 2 0 {name=l184 sig_type=std_logic lab=VREF_OUT}
C {lab_pin.sym} 1540 110 2 0 {name=l185 sig_type=std_logic lab=VSS}
T {10 pF} 1620 60 0 0 0.15 0.15 {}
T {Estimated wire loads} 2000 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2040 -500 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2040 -530 2 0 {name=l189 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 2040 -470 2 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 -500 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2160 -530 2 0 {name=l192 sig_type=std_logic lab=QGATE}
C {lab_pin.sym} 2160 -470 2 0 {name=l193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 -500 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 -530 2 0 {name=l195 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2280 -470 2 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -500 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -530 2 0 {name=l198 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2400 -470 2 0 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2520 -500 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2520 -530 2 0 {name=l201 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2520 -470 2 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 -500 0 0 {name=C10 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2640 -530 2 0 {name=l204 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2640 -470 2 0 {name=l205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -380 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 -410 2 0 {name=l207 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2040 -350 2 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 -380 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2160 -410 2 0 {name=l210 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2160 -350 2 0 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 -380 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2280 -410 2 0 {name=l213 sig_type=std_logic lab=VCM_CORE}
C {lab_pin.sym} 2280 -350 2 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -380 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -410 2 0 {name=l216 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 2400 -350 2 0 {name=l217 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2520 -380 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2520 -410 2 0 {name=l219 sig_type=std_logic lab=VREF_OUT}
C {lab_pin.sym} 2520 -350 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 -380 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2640 -410 2 0 {name=l222 sig_type=std_logic lab=IB_IN}
C {lab_pin.sym} 2640 -350 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -260 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 -290 2 0 {name=l225 sig_type=std_logic lab=IB_INT1}
C {lab_pin.sym} 2040 -230 2 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 -260 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2160 -290 2 0 {name=l228 sig_type=std_logic lab=IB_INT2}
C {lab_pin.sym} 2160 -230 2 0 {name=l229 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 -260 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 -290 2 0 {name=l231 sig_type=std_logic lab=IB_FB}
C {lab_pin.sym} 2280 -230 2 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -260 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -290 2 0 {name=l234 sig_type=std_logic lab=IB_OUT}
C {lab_pin.sym} 2400 -230 2 0 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2520 -260 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2520 -290 2 0 {name=l237 sig_type=std_logic lab=IQ_Q}
C {lab_pin.sym} 2520 -230 2 0 {name=l238 sig_type=std_logic lab=VSS}
T {VCM_HI buffer: npn follower inside an NMOS-input OTA loop} 3000 -650 0 0 0.3 0.3 {}
T {VCM_HI is an open-loop npn follower whose base divider carries one VBE of its own.} 3000 -620 0 0 0.15 0.15 {}
T {An OTA loop here stalled the core operating point in ngspice, and 17 ohm from 1/gm of Q1 is enough for a rail with 199 pF.} 3000 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3040 -400 0 0 {name=R30 w=1e-6 l=8.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -430 2 0 {name=l2001 lab=VDD}
C {lab_pin.sym} 3040 -370 2 0 {name=l2002 lab=HBASE}
T {2.25k: 200 uA down a VBE-compensated divider} 3120 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3040 -260 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -260 0 0 {name=l2003 lab=HBASE}
C {lab_pin.sym} 3060 -290 2 0 {name=l2004 lab=HBASE}
C {lab_pin.sym} 3060 -230 2 0 {name=l2005 lab=HDIV}
C {lab_pin.sym} 3060 -260 2 0 {name=l2006 lab=VSS}
T {diode at about the current density of Q1, so VCM_HI follows HDIV over temperature} 3120 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3040 -140 0 0 {name=R31 w=1e-6 l=39.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -170 2 0 {name=l2007 lab=HDIV}
C {lab_pin.sym} 3040 -110 2 0 {name=l2008 lab=VSS}
T {10.25k: HDIV near 0.62 VDD} 3120 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3040 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3020 100 0 0 {name=l1035 sig_type=std_logic lab=HBASE}
C {lab_pin.sym} 3060 70 2 0 {name=l1036 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 130 2 0 {name=l1037 sig_type=std_logic lab=VCM_HI}
C {lab_pin.sym} 3060 100 2 0 {name=l1038 sig_type=std_logic lab=VSS}
T {Nx=8: low current density keeps VBE and the base node down at slow_cold; VCE = 0.38 VDD} 3120 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 220 0 0 {name=MN12 l=4u w=120u ng=6 m=1 as=25.6p ad=22.8p ps=145.16u pd=122.28u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 220 0 0 {name=l1039 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 3060 250 2 0 {name=l1040 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 190 2 0 {name=l1041 sig_type=std_logic lab=VCM_HI}
C {lab_pin.sym} 3060 220 2 0 {name=l1042 sig_type=std_logic lab=VSS}
T {follower pull-down, two 300 uA units} 3120 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 340 0 0 {name=MN13 l=4u w=120u ng=6 m=1 as=25.6p ad=22.8p ps=145.16u pd=122.28u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 340 0 0 {name=l1043 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 3060 370 2 0 {name=l1044 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 310 2 0 {name=l1045 sig_type=std_logic lab=VCM_HI}
C {lab_pin.sym} 3060 340 2 0 {name=l1046 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3040 580 0 0 {name=C23[3:0] model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3040 550 2 0 {name=l1049 sig_type=std_logic lab=HBASE}
C {lab_pin.sym} 3040 610 2 0 {name=l1050 sig_type=std_logic lab=VDD}
T {CCOMP, 4 x 7.4 pF to VDD} 3120 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3040 820 0 0 {name=C35 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3040 790 2 0 {name=l1051 sig_type=std_logic lab=HBASE}
C {lab_pin.sym} 3040 850 2 0 {name=l1052 sig_type=std_logic lab=VSS}
T {and one to VSS} 3120 800 0 0 0.15 0.15 {}
T {Four fifths of CCOMP go to VDD: on a fast supply ramp the base then rises with VDD, so Q1 never sees more than 1.5 V VCE.} 3040 900 0 0 0.15 0.15 {}
T {Supply ripple above the loop bandwidth reaches VCM_HI at 0.8 instead of 0.62.} 3040 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3040 700 0 0 {name=C24[26:0] model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 3040 670 2 0 {name=l1053 sig_type=std_logic lab=VCM_HI}
C {lab_pin.sym} 3040 730 2 0 {name=l1054 sig_type=std_logic lab=VSS}
T {decoupling, 27 x 7.4 pF} 3120 680 0 0 0.15 0.15 {}
T {VCP: VDD minus the lv and hv PMOS VSG at 50 uA, minus 0.1 V} 3600 -650 0 0 0.3 0.3 {}
T {The replicas match the mirror output and its cascode, so the lv drain sits 0.1 V below its gate.} 3600 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -500 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -500 0 0 {name=l1055 sig_type=std_logic lab=VCPA}
C {lab_pin.sym} 3660 -470 2 0 {name=l1056 sig_type=std_logic lab=VCPA}
C {lab_pin.sym} 3660 -530 2 0 {name=l1057 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 -500 2 0 {name=l1058 sig_type=std_logic lab=VDD}
T {lv mirror replica} 3720 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -380 0 0 {name=MP18 l=0.4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -380 0 0 {name=l1059 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 3660 -350 2 0 {name=l1060 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 3660 -410 2 0 {name=l1061 sig_type=std_logic lab=VCPA}
C {lab_pin.sym} 3660 -380 2 0 {name=l1062 sig_type=std_logic lab=VDD}
T {hv cascode replica, well at VDD} 3720 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3640 -260 0 0 {name=R8 w=1u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 -290 2 0 {name=l1063 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 3640 -230 2 0 {name=l1064 sig_type=std_logic lab=VCP}
T {2k: 0.1 V margin} 3720 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -140 0 0 {name=MN14 l=4u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -140 0 0 {name=l1065 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 3660 -110 2 0 {name=l1066 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 -170 2 0 {name=l1067 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3660 -140 2 0 {name=l1068 sig_type=std_logic lab=VSS}
T {PTAT sink, 50 uA} 3720 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3640 -20 0 0 {name=C25 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 -50 2 0 {name=l1069 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3640 10 2 0 {name=l1070 sig_type=std_logic lab=VDD}
T {holds VCP to VDD} 3720 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2040 -20 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 -50 2 0 {name=l1071 sig_type=std_logic lab=REF_HI}
C {lab_pin.sym} 2040 10 2 0 {name=l1072 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -20 0 0 {name=C29 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -50 2 0 {name=l1077 sig_type=std_logic lab=HBASE}
C {lab_pin.sym} 2400 10 2 0 {name=l1078 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 -20 0 0 {name=C31 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2640 -50 2 0 {name=l1081 sig_type=std_logic lab=VCM_HI}
C {lab_pin.sym} 2640 10 2 0 {name=l1082 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 100 0 0 {name=C32 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2040 70 2 0 {name=l1083 sig_type=std_logic lab=VCPA}
C {lab_pin.sym} 2040 130 2 0 {name=l1084 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 100 0 0 {name=C33 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2160 70 2 0 {name=l1085 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 2160 130 2 0 {name=l1086 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 100 0 0 {name=C34 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2280 70 2 0 {name=l1087 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2280 130 2 0 {name=l1088 sig_type=std_logic lab=VSS}
