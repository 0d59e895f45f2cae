Start-up of a parallel RLC band-pass at 400 MHz and Q = 4 with the bench's own ramp and windows, expect rejection_db = 20.60 +- 0.6, tone_gain_error_db = 0.00 +- 0.1, idle_ratio = 0.000 +- 0.001
* The 1 us ramp and the 1.6 us after it run at the coarse step, the idle check and the measured
* window at the bound. At Q = 4 the blocker at 3 f0 sees 1 + j 4 (3 - 1/3), 20.60 dB under the tone.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 502.7
ltank tank bias 50n
ctank tank bias 3.1663p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
