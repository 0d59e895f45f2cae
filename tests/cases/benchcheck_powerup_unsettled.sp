Power-up whose VCM1 still charges at the end of the window, fails with "powerup: no operating point at the state reached"
* The band-pass with VCM1 behind 100 kohm and 10 pF. At 500 ns VCM1 is 0.63 V short of its
* 0.99 V, and no operating point, with or without the guesses, sits there.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 b rfin 0 2m
rtank b vcmh 1k
ltank b vcmh 106.1n
ctank b vcmh 2.652p
evcmh vcmh 0 vdd 0 0.45
ecommon common 0 vdd 0 0.3
rslow common vcm1 100k
cslow vcm1 0 10p
elow low 0 b 0 1
rlow low l 1k
clow l 0 1p
eout rfout 0 b 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
