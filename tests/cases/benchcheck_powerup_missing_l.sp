Power-up of a band-pass without node L, fails with "powerup:"
* The known-answer band-pass with its low-pass node named LOW_PASS, so V(XDUT.L) does not exist.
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
rlow low low_pass 1k
clow low_pass 0 1p
eout rfout 0 b 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
