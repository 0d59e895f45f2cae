Two tanks in series, the taller at 1.2 GHz, expect f0_mhz = 1200.0 +- 1%, gain = 1.00 +- 3%
* The 300 MHz tank peaks at half the height. Each sits far on the other's skirt, which moves
* the taller peak by well under 1%.
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rlow rfout mid 500
llow rfout mid 53.05n
clow rfout mid 5.305p
rhigh mid 0 1k
lhigh mid 0 26.53n
chigh mid 0 0.6631p

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
let gain = $peak_gain
print f0_mhz
print gain
.endc

.end
