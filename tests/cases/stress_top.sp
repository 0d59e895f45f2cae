* level above the leaf
.subckt stress_top C BIAS D G VSS
x1 C mid BIAS D G VSS stress_leaf
XC1 mid VSS cparasitic C=5f
.ends
