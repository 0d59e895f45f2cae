* the same block with an unbalanced brace
.include ../../spice/unused.sp
.param ibias=50u

.subckt leaf VDD IN OUT VSS
XQ1 OUT IN tail VSS npn13G2 Nx=1
XM1 tail bias VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1 VDD bias VSS rppd w=0.5e-6 l=2e-6 m=1 b=0
XC1 OUT VSS cparasitic C={2f
.ends

* mid level: two leaves and a pmos load
.subckt pair VDD INP INN OUTP OUTN VSS
x1 VDD INP OUTP VSS leaf
x2 VDD INN OUTN VSS leaf
XM3 OUTP OUTN VDD VDD sg13_lv_pmos
+ w=1u l=0.13u ng=1 m=1 ; cross-coupled
R1 OUTP OUTN 10k
.ends pair

VDD vdd 0 3.3
xdut vdd inp inn outp outn 0 pair
