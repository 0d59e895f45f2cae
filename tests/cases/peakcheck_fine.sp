Peak of a sharper parallel RLC on the tuning bench's sweep, expect f0_mhz = 599.45 +- 0.5%, q = 11.98 +- 1%, gain = 0.600 +- 1%
* L = 13.3 nH and C = 5.3 pF give 599.45 MHz, and R = 600 ohm gives Q = 11.98.
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 600
ltank rfout 0 13.3n
ctank rfout 0 5.3p

.control
ac dec 400 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
let q = $peak_q
let gain = $peak_gain
print f0_mhz
print q
print gain
.endc

.end
