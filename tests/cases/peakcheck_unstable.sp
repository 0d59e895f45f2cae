Peak of a parallel RLC with a negative resistance, expect f0_mhz = 300.04 +- 0.5%, q = -5.00 +- 1%, gain = 1.000 +- 1%
* The pole pair sits in the right half plane. The magnitude is the stable tank's, and the phase
* rises through the peak.
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 -1k
ltank rfout 0 106.1n
ctank rfout 0 2.652p

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
let q = $peak_q
let gain = $peak_gain
print f0_mhz
print q
print gain
.endc

.end
