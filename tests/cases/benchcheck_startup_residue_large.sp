Start-up with a 190 uV residue at 437 MHz on the output, 3% of the tone, fails with "startup: RFOUT is not quiet before the stimulus"
* The residue is 1.5 times the bound.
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
vresidue rfout out sin(0 189.75u 437meg)
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n stimulus_at=400n window_from=500n window_length=1u
