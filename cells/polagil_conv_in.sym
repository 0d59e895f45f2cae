v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RFIN dir=inout}
L 4 -100 0 -80 0 {}
T {RFIN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=inout}
L 4 100 0 80 0 {}
T {Z} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ZDUMP dir=inout}
L 4 100 20 80 20 {}
T {ZDUMP} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF_IN dir=in}
L 4 -100 20 -80 20 {}
T {VREF_IN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IB dir=in}
L 4 -100 40 -80 40 {}
T {IB} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EN0 dir=in}
L 4 -100 60 -80 60 {}
T {EN0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EN1 dir=in}
L 4 -100 80 -80 80 {}
T {EN1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=EN2 dir=in}
L 4 -100 100 -80 100 {}
T {EN2} -75 94 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 4 100 40 80 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 100 60 80 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
T {polagil_conv_in} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
