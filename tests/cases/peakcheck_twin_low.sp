Two tanks in series, the taller at 300 MHz, expect f0_mhz = 300.0 +- 1%, gain = 1.00 +- 3%
* The 1.2 GHz tank peaks at half the height. Each sits far on the other's skirt, which moves
* the taller peak by well under 1%.
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rlow rfout mid 1k
llow rfout mid 106.1n
clow rfout mid 2.653p
rhigh mid 0 500
lhigh mid 0 13.26n
chigh mid 0 1.326p

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
let gain = $peak_gain
print f0_mhz
print gain
.endc

.end
