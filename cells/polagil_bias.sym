v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -280 140 -280 {}
L 4 -140 280 140 280 {}
L 4 -140 -280 -140 280 {}
L 4 140 -280 140 280 {}
L 4 -160 -200 -140 -200 {}
T {IPTAT} -135 -206 0 0 0.2 0.2 {}
B 5 -162.5 -202.5 -157.5 -197.5 {name=IPTAT dir=in sim_pinnumber=1}
L 4 -160 -160 -140 -160 {}
T {IQ} -135 -166 0 0 0.2 0.2 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=IQ dir=in sim_pinnumber=2}
L 4 140 -240 160 -240 {}
T {VCM_CORE} 135 -246 0 1 0.2 0.2 {}
B 5 157.5 -242.5 162.5 -237.5 {name=VCM_CORE dir=out sim_pinnumber=3}
L 4 140 -200 160 -200 {}
T {VCM_HI} 135 -206 0 1 0.2 0.2 {}
B 5 157.5 -202.5 162.5 -197.5 {name=VCM_HI dir=out sim_pinnumber=4}
L 4 140 -160 160 -160 {}
T {VCP} 135 -166 0 1 0.2 0.2 {}
B 5 157.5 -162.5 162.5 -157.5 {name=VCP dir=out sim_pinnumber=5}
L 4 140 -120 160 -120 {}
T {VREF_IN} 135 -126 0 1 0.2 0.2 {}
B 5 157.5 -122.5 162.5 -117.5 {name=VREF_IN dir=out sim_pinnumber=6}
L 4 140 -80 160 -80 {}
T {VREF_OUT} 135 -86 0 1 0.2 0.2 {}
B 5 157.5 -82.5 162.5 -77.5 {name=VREF_OUT dir=out sim_pinnumber=7}
L 4 140 -40 160 -40 {}
T {IB_IN} 135 -46 0 1 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=IB_IN dir=out sim_pinnumber=8}
L 4 140 0 160 0 {}
T {IB_INT1} 135 -6 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=IB_INT1 dir=out sim_pinnumber=9}
L 4 140 40 160 40 {}
T {IB_INT2} 135 34 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=IB_INT2 dir=out sim_pinnumber=10}
L 4 140 80 160 80 {}
T {IB_FB} 135 74 0 1 0.2 0.2 {}
B 5 157.5 77.5 162.5 82.5 {name=IB_FB dir=out sim_pinnumber=11}
L 4 140 120 160 120 {}
T {IB_OUT} 135 114 0 1 0.2 0.2 {}
B 5 157.5 117.5 162.5 122.5 {name=IB_OUT dir=out sim_pinnumber=12}
L 4 140 160 160 160 {}
T {IQ_Q} 135 154 0 1 0.2 0.2 {}
B 5 157.5 157.5 162.5 162.5 {name=IQ_Q dir=out sim_pinnumber=13}
L 4 0 -300 0 -280 {}
T {VDD} 5 -275 0 0 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout sim_pinnumber=14}
L 4 0 280 0 300 {}
T {VSS} 5 260 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout sim_pinnumber=15}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 145 -305 0 0 0.2 0.2 {}
