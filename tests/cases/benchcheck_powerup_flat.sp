Power-up of a stand-in with a flat response, fails with "peak:"
* B follows RFIN with unit gain, so the response only rises through the fixture's coupling
* capacitors and has no peak inside the sweep.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
evcmh vcmh 0 vdd 0 0.45
evcm1 vcm1 0 vdd 0 0.3
ebuffer b vcmh rfin 0 1
elow low 0 b 0 1
rlow low l 1k
clow l 0 1p
eout rfout 0 b 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
