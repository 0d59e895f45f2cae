Change of setting on a parallel RLC band-pass from 150 MHz and Q = 8 to 300 MHz and Q = 4, expect rejection_db = 20.60 +- 0.6, tone_gain_error_db = 0.00 +- 0.1, idle_ratio = 0.000 +- 0.001
* A 0.01 ohm switch holds three more units of C across the tank while EN0 is low, and R stays 800 ohm, so
* Q halves with the doubled f0. At Q = 4 the blocker at 3 f0 sees 1 + j 4 (3 - 1/3), 20.60 dB
* under the tone. The gain is 1 mS per volt at RFIN times 800 ohm, the same at both settings.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 tank rfin 0 2m
rtank tank bias 800
ltank tank bias 106.1n
ctank tank bias 2.652p
bswitch tank extra i = 100*v(tank,extra)/(1 + exp((v(en0) - 0.6)/0.02))
cextra extra bias 7.957p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=1 hop_from=0 vdd=3.3 vdd_dig=1.2
.param stimulus_at=400n window_from=500n window_length=1u
