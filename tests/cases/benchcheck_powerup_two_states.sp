Power-up into the latched one of two DC states, expect f0_mhz = 300.04 +- 0.5%, q = 8.00 +- 1%, law_error_pct = 0.00 +- 0.05, b_swing_mv = 0.00 +- 0.1, state_error_mv = 0.00 +- 0.1
* L latches at 0 or at 3.3 V. The supply ramp pulls L up through 1 pF past 1.65 V, and a high L
* closes a switch that puts three more units of C across the tank, so the state reached resonates
* at (1 + acode) x 150.02 MHz with Q = 8. The plain operating point starts from 0 V and stays with
* L at 0, where the tank alone gives 600.08 MHz and Q = 4.00 at setting 1 (run by hand), and a
* 50% law error if the setting 0 pass measured it.
.func high(x) {0.5*(1 + tanh((x - 1.65)/0.1))}
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 b rfin 0 2m
rtank b vcmh {800*(1 + acode)}
ltank b vcmh 106.1n
ctank b vcmh {2.652p/(1 + acode)**2}
bswitch b extra i = 100*v(b,extra)/(1 + exp((1.65 - v(l))/0.02))
cextra extra vcmh {7.957p/(1 + acode)**2}
blatch l 0 i = (v(l) - 3.3*high(v(l)))*(1u + 1m*high(v(l) - 0.5))
cpush l vdd 1p
evcmh vcmh 0 vdd 0 0.45
evcm1 vcm1 0 vdd 0 0.3
eout rfout 0 b 0 1
.ends
.param acode=1 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
