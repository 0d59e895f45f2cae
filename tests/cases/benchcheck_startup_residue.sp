Start-up with a 63 uV residue at 437 MHz on the output, 1% of the tone, expect idle_ratio = 0.0100 +- 3%
* The band-pass passes 6.325 mV of tone at its gain of 1, so the residue is half the bound.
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
vresidue rfout out sin(0 63.25u 437meg)
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n stimulus_at=400n window_from=500n window_length=1u
