Start-up of a band-pass behind a limiter, fails with "tone: the tone gain differs from the AC gain at f0"
* The drive saturates at 0.2 mA above 0.2 mV at RFIN, so the tone gets 22 dB less than the AC
* gain of 1 mS gives it, while the output before the stimulus is quiet.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
bdrive 0 tank i = 0.2m*tanh(v(rfin)/0.2m)
rtank tank bias 1k
ltank tank bias 106.1n
ctank tank bias 2.652p
ebias bias 0 vdd 0 0.45
eout rfout 0 tank 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n stimulus_at=400n window_from=500n window_length=1u
