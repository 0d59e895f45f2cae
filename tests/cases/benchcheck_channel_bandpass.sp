Channel on a parallel RLC band-pass at 300 MHz and Q = 5, expect rejection_db = 22.52, tone_gain_error_db = 0.00 +- 0.1
* |H(f0)/H(3 f0)| = sqrt(1 + Q^2 (3 - 1/3)^2) for this band-pass, and the 1.5 V offset must not
* leak into either bin. A linear filter's tone gain is its AC gain.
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
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
