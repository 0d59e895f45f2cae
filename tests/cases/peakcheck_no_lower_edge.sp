Peak at 300 MHz with Q = 0.15, whose lower -3 dB edge is at 44 MHz, fails with "peak: no lower -3 dB edge inside the sweep"
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 30
ltank rfout 0 106.1n
ctank rfout 0 2.652p

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
print f0_mhz
.endc

.end
