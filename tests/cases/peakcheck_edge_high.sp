Peak at 4 GHz, above the sweep, fails with "peak: no peak inside the sweep"
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 1k
ltank rfout 0 5.970n
ctank rfout 0 0.2652p

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
print f0_mhz
.endc

.end
