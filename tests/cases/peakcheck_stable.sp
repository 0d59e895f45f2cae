Peak of a parallel RLC fed by a current source, expect f0_mhz = 300.04 +- 0.5%, q = 5.00 +- 1%, gain = 1.000 +- 1%
* f0 = 1/(2 pi sqrt(LC)) and Q = R sqrt(C/L) are exact, and the peak gain is gm R.
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 1k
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
