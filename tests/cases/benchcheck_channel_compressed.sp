Channel on a band-pass behind a limiter, fails with "tone: the tone gain differs from the AC gain at f0"
* The drive saturates at 0.2 mA above 0.2 mV at RFIN. Its AC gain is that of 1 mS, while the
* 3.2 mV tone gets about 0.25 mA of fundamental, 22 dB less.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
bdrive 0 tank i = 0.2m*tanh(v(rfin)/0.2m)
rtank tank 0 1k
ltank tank 0 106.1n
ctank tank 0 2.652p
eout rfout bias tank 0 1
vbias bias 0 1.5
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
