Start-up with the output drifting at 5 mV/us, expect idle_ratio = 0.000 +- 0.001, rejection_db = 22.52 +- 0.6, tone_gain_error_db = 0.00 +- 0.1
* The drift is 1 mV over the idle window, 8% of the tone, and leaks about 2 uV into the 3 f0 bin
* over the measured window. A settling DC level is no oscillation.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 1k
ltank tank bias 106.1n
ctank tank bias 2.652p
ebias bias 0 vdd 0 0.45
eout out 0 tank 0 1
vdrift rfout out pwl(0 0 10u 50m)
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n stimulus_at=400n window_from=500n window_length=1u
