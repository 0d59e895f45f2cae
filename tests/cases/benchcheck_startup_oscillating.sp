Start-up of a tank that oscillates, fails with "startup: RFOUT is not quiet before the stimulus"
* The supply ramp reaches the tank through 0.1 pF to ground, and a net -0.5 mS with a cubic limit
* (van der Pol) grows from there at about 1e8 /s into a 0.2 V limit cycle long before the stimulus.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 1k
bnegative tank bias i = -1.5m*v(tank,bias) + 16.7m*v(tank,bias)*v(tank,bias)*v(tank,bias)
ltank tank bias 106.1n
ctank tank bias 2.652p
cstray tank 0 0.1p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n stimulus_at=400n window_from=500n window_length=1u
