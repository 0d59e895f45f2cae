Channel on a tank that oscillates, fails with "tone: the tone gain differs from the AC gain at f0"
* A net -0.5 mS across the tank with a cubic limit (van der Pol) grows at about 1e8 /s into a
* 0.2 V limit cycle near 300 MHz, 24 dB over the tone's 12.6 mV at the AC gain of 2.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 1k
bnegative tank 0 i = -1.5m*v(tank) + 16.7m*v(tank)*v(tank)*v(tank)
ltank tank 0 106.1n
ctank tank 0 2.652p
eout rfout bias tank 0 1
vbias bias 0 1.5
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
