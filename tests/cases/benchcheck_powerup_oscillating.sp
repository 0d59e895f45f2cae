Power-up of a tank that oscillates, expect b_swing_mv = 399.6 +- 1.5%, f0_mhz = 294.6 +- 0.5%, q = -10.19 +- 2%
* A net -0.5 mS with a cubic limit, i = -a v + b v^3 over a tank of conductance G, settles where the
* fundamental conductance -a + G + 3 b A^2 / 4 is zero, at A = sqrt(4 (a - G) / (3 b)) = 0.1998 V,
* 399.6 mV peak to peak. The supply ramp starts it through 0.1 pF to ground. The straight-line fit
* over 88 periods tilts a sine by up to 1%, so the bench may read that much over. The AC runs from
* the plain operating point at rest, where the pole pair of 2.752 pF and 106.1 nH grows with Q = -10.19.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 b rfin 0 2m
rtank b vcmh 1k
bnegative b vcmh i = -1.5m*v(b,vcmh) + 16.7m*v(b,vcmh)*v(b,vcmh)*v(b,vcmh)
ltank b vcmh 106.1n
ctank b vcmh 2.652p
cstray b 0 0.1p
evcmh vcmh 0 vdd 0 0.45
evcm1 vcm1 0 vdd 0 0.3
elow low 0 b 0 1
rlow low l 1k
clow l 0 1p
eout rfout 0 b 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=700n
