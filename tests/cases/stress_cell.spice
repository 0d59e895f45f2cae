** one npn13G2 and one sg13_lv_nmos, as xschem writes a leaf
.subckt stress_leaf C B BIAS D G VSS
*.PININFO C:B B:B BIAS:B D:B G:B VSS:B
XQ1 C B VSS VSS npn13G2 Nx=1
XR1 BIAS B VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XM1 D G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
