Change of setting with neither setting given, fails with "hop: the settings before and after the change must be two of 0 to 3"
* Both default to 0, so nothing would change.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 800
ltank tank bias 106.1n
ctank tank bias 2.652p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param vdd=3.3 vdd_dig=1.2
.param stimulus_at=400n window_from=500n window_length=1u
