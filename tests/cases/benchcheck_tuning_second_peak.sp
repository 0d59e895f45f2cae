Tuning whose setting 0 resonates at 15.5 MHz, under the sweep, fails with "peak: no peak inside the sweep"
* The band-pass of the known-answer case, with 1 nF in place of C at setting 0.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank 0 {1k*(1 + acode)}
ltank tank 0 106.1n
ctank tank 0 {acode > 0 ? 2.652p/(1 + acode)**2 : 1n}
eout rfout 0 tank 0 1
.ends
.param acode=1 vdd=3.3 vdd_dig=1.2
