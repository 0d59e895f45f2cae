Power-up at setting 2 with the law pass left out, expect f0_mhz = 1125.14 +- 0.5%, q = 4.00 +- 1%, b_swing_mv = 0.00 +- 0.1, state_error_mv = 0.00 +- 0.1
* The fast case with law=0: one power-up, at setting 2, and no law error printed.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 b rfin 0 2m
rtank b vcmh {1k*(1 + acode)}
ltank b vcmh 106.1n
ctank b vcmh {2.652p/(1 + acode)**2*(acode > 0 ? 0.64 : 1)}
evcmh vcmh 0 vdd 0 0.45
evcm1 vcm1 0 vdd 0 0.3
elow low 0 b 0 1
rlow low l 1k
clow l 0 1p
eout rfout 0 b 0 1
.ends
.param acode=2 vdd=3.3 vdd_dig=1.2 law=0
.param ramp_time=100n settle_from=400n settle_to=500n
