Power-up of a band-pass without node B, fails with "powerup:"
* The known-answer band-pass with its tank node named BAND, so V(XDUT.B) does not exist.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 band rfin 0 2m
rtank band vcmh 1k
ltank band vcmh 106.1n
ctank band vcmh 2.652p
evcmh vcmh 0 vdd 0 0.45
evcm1 vcm1 0 vdd 0 0.3
elow low 0 band 0 1
rlow low l 1k
clow l 0 1p
eout rfout 0 band 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
