v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 4 -120 -140 -100 -140 {}
T {Y} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=Y dir=in sim_pinnumber=1}
L 4 100 -100 120 -100 {}
T {X} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=X dir=inout sim_pinnumber=2}
L 4 -120 -60 -100 -60 {}
T {ZN} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ZN dir=inout sim_pinnumber=3}
L 4 100 -20 120 -20 {}
T {ZP} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ZP dir=inout sim_pinnumber=4}
L 4 -120 20 -100 20 {}
T {IB} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IB dir=in sim_pinnumber=5}
L 4 100 60 120 60 {}
T {VDD} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout sim_pinnumber=6}
L 4 -120 100 -100 100 {}
T {VSS} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VSS dir=inout sim_pinnumber=7}
T {@symname} -60 -180 0 0 0.25 0.25 {}
T {@name} -60 165 0 0 0.25 0.25 {}
