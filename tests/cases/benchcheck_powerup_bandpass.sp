Power-up of a parallel RLC band-pass at 300 MHz and Q = 5, expect f0_mhz = 300.04 +- 0.5%, q = 5.00 +- 1%, law_error_pct = 0.00 +- 0.05, b_swing_mv = 0.00 +- 0.1, state_error_mv = 0.00 +- 0.1
* The port's 50 ohm feeds a transconductance into a tank from B to VCMH = 0.45 VDD, so B follows
* the supply ramp without ringing. f0 = 1/(2 pi sqrt(LC)) and Q = R sqrt(C/L) are exact.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 b rfin 0 2m
rtank b vcmh {1k*(1 + acode)}
ltank b vcmh 106.1n
ctank b vcmh {2.652p/(1 + acode)**2}
evcmh vcmh 0 vdd 0 0.45
evcm1 vcm1 0 vdd 0 0.3
elow low 0 b 0 1
rlow low l 1k
clow l 0 1p
eout rfout 0 b 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
