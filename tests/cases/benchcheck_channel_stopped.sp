Channel whose transient stops at 160 ns, fails with "tone: the transient stopped short of the window"
* The band-pass of the known-answer case, with a node that has no solution from 160 ns on.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 1k
ltank tank 0 106.1n
ctank tank 0 2.652p
eout rfout bias tank 0 1
vbias bias 0 1.5
btrap trap 0 i = (time > 160n ? 1 : 0)*(1 + v(trap)*v(trap))
rtrap trap 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
