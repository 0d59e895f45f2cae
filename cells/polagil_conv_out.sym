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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=RFOUT dir=inout}
L 4 100 0 80 0 {}
T {RFOUT} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF_OUT dir=in}
L 4 -100 20 -80 20 {}
T {VREF_OUT} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IB dir=in}
L 4 -100 40 -80 40 {}
T {IB} -75 34 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 100 20 80 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 100 40 80 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {polagil_conv_out} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
