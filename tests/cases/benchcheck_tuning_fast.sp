Tuning with 10% less capacitance at setting 1 than the law wants, expect f0_mhz = 632.53 +- 0.5%, q = 4.74 +- 1%, law_error_pct = 5.41 +- 2%
* The known-answer band-pass with C scaled by 0.9 at setting 1, so f0 falls over the law by
* 1/sqrt(0.9) and Q moves by sqrt(0.9).
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 {1k*(1 + acode)}
ltank tank 0 106.1n
ctank tank 0 {2.652p/(1 + acode)**2*(acode > 0 ? 0.9 : 1)}
eout rfout 0 tank 0 1
.ends
.param acode=1 vdd=3.3 vdd_dig=1.2
