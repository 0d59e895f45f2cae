Kick of a parallel RLC with a negative resistance, expect sigma_per_us = 188.52, ring_mhz = 298.53 +- 0.5%, pole_q = -5.00
* The damped case with R negative, so the mode grows at 1/(2|R|C).
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 -1k
ltank tank 0 106.1n
ctank tank 0 2.652p
eout rfout bias tank 0 1
vbias bias 0 1.5
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
