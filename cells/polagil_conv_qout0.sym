v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
L 4 -120 -120 -100 -120 {}
T {ZN} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=ZN dir=in sim_pinnumber=1}
L 4 100 -80 120 -80 {}
T {B} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=B dir=inout sim_pinnumber=2}
L 4 -120 -40 -100 -40 {}
T {OUT} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUT dir=out sim_pinnumber=3}
L 4 100 0 120 0 {}
T {VCP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCP dir=in sim_pinnumber=4}
L 4 -120 40 -100 40 {}
T {VDD} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VDD dir=inout sim_pinnumber=5}
L 4 100 80 120 80 {}
T {VSS} 95 74 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
T {@symname} -60 -160 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.25 0.25 {}
