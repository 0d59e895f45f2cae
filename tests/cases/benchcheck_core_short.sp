Core law on a stand-in whose f0 rises 10% short of the law at setting 2, expect f0_mhz = 818.28 +- 0.5%, q = 5.50 +- 1%, law_error_pct = 9.09 +- 0.1
* As the law case, with C 21% larger at every setting but 0, so f0(2)/f0(0) = 3/1.1.
.subckt polagil_core b l out vcm1 vcmh vgl ib_i1 ib_s0 ib_s1 ib_s2 ib_s3 ib_q0 ib_q1 ib_q2 ib_q3
+ en0 en1 en2 vdd vss
vhold b vss 0
fcopy vss tank vhold 1
rtank tank vss {1k*(1 + acode)}
ltank tank vss 106.1n
ctank tank vss {2.652p/(1 + acode)**2*(acode > 0 ? 1.21 : 1)}
eout out vss tank vss 1
.ends
.subckt polagil_bias iptat iq vcm1 vcmh vgl vref_in ib_in ib_out ib_i1 ib_s0 ib_s1 ib_s2 ib_s3
+ ib_q0 ib_q1 ib_q2 ib_q3 vdd vss
riptat iptat vss 10k
riq iq vss 10k
vcm vcm1 vss 1.3
.ends
.param acode=2 vdd=3.3 vdd_dig=1.2
