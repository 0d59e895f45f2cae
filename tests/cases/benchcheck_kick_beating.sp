Kick of two lossless tanks at 300 and 310 MHz, whose envelope beats, fails with "kick: the envelope neither grows nor decays"
* The 310 MHz tank has twice the capacitance and rings at half the amplitude, so the envelope
* swings between 0.5 and 1.5 over the window's one beat and fits no line.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
lfirst tank mid 106.1n
cfirst tank mid 2.652p
lsecond mid 0 49.69n
csecond mid 0 5.304p
eout rfout bias tank 0 1
vbias bias 0 1.5
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
