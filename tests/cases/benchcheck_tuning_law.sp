Tuning on a parallel RLC band-pass at setting 1, expect f0_mhz = 600.07 +- 0.5%, q = 5.00 +- 1%, law_error_pct = 0.00 +- 0.05
* The port's 50 ohm feeds a transconductance into a parallel RLC. f0 = 1/(2 pi sqrt(LC)) and
* Q = R sqrt(C/L) are exact. C falls as 1/(1 + acode)^2 and R rises as 1 + acode, so f0 follows
* the tuning law and Q stays at 5.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 {1k*(1 + acode)}
ltank tank 0 106.1n
ctank tank 0 {2.652p/(1 + acode)**2}
eout rfout 0 tank 0 1
.ends
.param acode=1 vdd=3.3 vdd_dig=1.2
