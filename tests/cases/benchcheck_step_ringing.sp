Step on a parallel RLC band-pass at 200 MHz and Q = 40, expect decay_ratio = 0.283
* The envelope falls as exp(-t/(2RC)), about exp(-80 ns/63.7 ns) between the windows, and the
* 5 ns mean at the end spans one period.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 1k
ltank tank 0 19.89n
ctank tank 0 31.83p
eout rfout bias tank 0 1
vbias bias 0 1.5
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
