Power-up into a state that no operating point holds, expect f0_mhz = 900.12 +- 0.5%, q = 5.00 +- 2%, law_error_pct = 0.00 +- 0.3, b_swing_mv = 0.00 +- 0.1, state_error_mv = 3300 +- 1%
* The band-pass of the RLC case, with L charged through 1 pF from the supply and held by nothing
* else but the fixture's 1e12 ohm shunt: the power-up leaves L at VDD (3.3 V) for seconds, while
* every operating point, nodeset on L or not, has L at 0 V. The bench then takes S21 from its
* pulse response at the state, where f0 = 1/(2 pi sqrt(LC)) and Q = R sqrt(C/L) still hold, at
* setting 2 (900 MHz, where a 50 ps Gear step reads 2% low) and at setting 0 for the law.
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
cpush l vdd 1p
eout rfout 0 b 0 1
.ends
.param acode=2 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
