Peak at 1.5 GHz with Q = 0.5, whose upper -3 dB edge is at 3.62 GHz, fails with "peak: no upper -3 dB edge inside the sweep"
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 53.05
ltank rfout 0 11.26n
ctank rfout 0 1p

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
print f0_mhz
.endc

.end
