Change of setting into an oscillating tank, fails with "hop: RFOUT is not quiet before the stimulus"
* EN0 switches in a net -0.5 mS with a cubic limit (van der Pol), and its edge kicks the tank by
* about 45 mV through 0.1 pF, so the tank grows at about 1e8 /s into a 0.2 V limit cycle long
* before the stimulus. At the earlier setting the tank is a plain band-pass at rest.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 1k
bnegative tank bias i = v(en0)/1.2*(-1.5m*v(tank,bias) + 16.7m*v(tank,bias)*v(tank,bias)*v(tank,bias))
ltank tank bias 106.1n
ctank tank bias 2.652p
ckick en0 tank 0.1p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=1 hop_from=0 vdd=3.3 vdd_dig=1.2
.param stimulus_at=400n window_from=500n window_length=1u
