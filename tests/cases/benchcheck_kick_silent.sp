Kick of an output that the input does not reach, fails with "kick: fewer than 6 half-cycles"
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 0
rtank tank 0 1k
ltank tank 0 106.1n
ctank tank 0 2.652p
eout rfout bias tank 0 1
vbias bias 0 1.5
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
