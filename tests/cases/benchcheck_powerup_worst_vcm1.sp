Power-up with VCM1 further from its operating point than L, expect state_error_mv = 5.26 +- 3%, f0_mhz = 300.04 +- 0.5%, q = 5.00 +- 1%
* L and VCM1 follow 1.485 V and 0.99 V through 70 ns and 85 ns, after a 100 ns ramp. At 500 ns a
* lag of V tau/T (exp(T/tau) - 1) exp(-t/tau) leaves L 2.61 mV and VCM1 5.26 mV short.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k
riq iq 0 10k
gdrive 0 b rfin 0 2m
rtank b vcmh 1k
ltank b vcmh 106.1n
ctank b vcmh 2.652p
evcmh vcmh 0 vdd 0 0.45
ecommon common 0 vdd 0 0.3
rcommon common vcm1 1k
ccommon vcm1 0 85p
elow low 0 b 0 1
rlow low l 1k
clow l 0 70p
eout rfout 0 b 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
.param ramp_time=100n settle_from=400n settle_to=500n
