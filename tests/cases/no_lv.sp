* the same block with its lv devices removed
.include ../../spice/unused.sp
.param ibias=50u

.subckt leaf VDD IN OUT VSS
XQ1 OUT IN tail VSS npn13G2 Nx=1
XR1 VDD bias VSS rppd w=0.5e-6 l=2e-6 m=1 b=0
XC1 OUT VSS cparasitic C=2f
.ends

* mid level: two leaves and a pmos load
.subckt pair VDD INP INN OUTP OUTN VSS
x1 VDD INP OUTP VSS leaf
x2 VDD INN OUTN VSS leaf
R1 OUTP OUTN 10k
.ends pair

VDD vdd 0 3.3
xdut vdd inp inn outp outn 0 pair
