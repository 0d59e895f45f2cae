Start-up of a parallel RLC band-pass at 300 MHz and Q = 5, expect rejection_db = 22.52 +- 0.6, tone_gain_error_db = 0.00 +- 0.1, idle_ratio = 0.000 +- 0.001
* The output rests at 0.45 VDD and follows the supply ramp without ringing. The bench's 20 points
* a blocker period read the rejection up to 0.4 dB high. Shorter times keep the case fast.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 1k
ltank tank bias 106.1n
ctank tank bias 2.652p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n stimulus_at=400n window_from=500n window_length=1u
