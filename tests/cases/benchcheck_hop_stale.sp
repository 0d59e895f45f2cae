Change of setting that the tank does not follow, fails with "tone: the tone gain differs from the AC gain at f0"
* The switch of the band-pass case reads EN0 through a 1 Gohm and 1 F hold, which the operating
* point of each analysis sets and the transient keeps. The AC peak is at 300 MHz with Q = 4, while
* the tank after the change stays at 150 MHz with Q = 8 and passes the tone 21.6 dB under it.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 800
ltank tank bias 106.1n
ctank tank bias 2.652p
rhold en0 hold 1g
chold hold 0 1
bswitch tank extra i = 100*v(tank,extra)/(1 + exp((v(hold) - 0.6)/0.02))
cextra extra bias 7.957p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=1 hop_from=0 vdd=3.3 vdd_dig=1.2
.param stimulus_at=400n window_from=500n window_length=1u
