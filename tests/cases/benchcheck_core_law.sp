Core law on a parallel RLC standing in for the core at setting 1, expect f0_mhz = 600.07 +- 0.5%, f0_base_mhz = 300.04 +- 0.5%, q = 5.00 +- 1%, law_error_pct = 0.00 +- 0.05
* B is held at 0 V and its current is copied into the tank, so the port models at B do not load
* it, and OUT follows the tank through an ideal buffer. f0 = 1/(2 pi sqrt(LC)) and Q = R sqrt(C/L)
* are exact; C falls as 1/(1 + acode)^2 and R rises as 1 + acode.
.subckt polagil_core b l out vcm1 vcmh vgl ib_i1 ib_s0 ib_s1 ib_s2 ib_s3 ib_q0 ib_q1 ib_q2 ib_q3
+ en0 en1 en2 vdd vss
vhold b vss 0
fcopy vss tank vhold 1
rtank tank vss {1k*(1 + acode)}
ltank tank vss 106.1n
ctank tank vss {2.652p/(1 + acode)**2}
eout out vss tank vss 1
.ends
.subckt polagil_bias iptat iq vcm1 vcmh vgl vref_in ib_in ib_out ib_i1 ib_s0 ib_s1 ib_s2 ib_s3
+ ib_q0 ib_q1 ib_q2 ib_q3 vdd vss
riptat iptat vss 10k
riq iq vss 10k
vcm vcm1 vss 1.3
.ends
.param acode=1 vdd=3.3 vdd_dig=1.2
