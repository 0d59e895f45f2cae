Tuning whose operating point fails at setting 0 only, fails with "peak: no new AC plot since the last peak"
* The band-pass of the known-answer case, with a node that has no DC solution at setting 0. The
* second pass must not measure the first pass's plot again.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 {1k*(1 + acode)}
ltank tank 0 106.1n
ctank tank 0 {2.652p/(1 + acode)**2}
eout rfout 0 tank 0 1
btrap trap 0 i = {acode > 0 ? 0 : 1}*(1 + v(trap)*v(trap))
rtrap trap 0 1
.ends
.param acode=1 vdd=3.3 vdd_dig=1.2
