No RFOUT node in the plot, fails with "peak: no response v(rfout)/v(src) in an AC plot"
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 1k
ltank rfout 0 106.1n
ctank rfout 0 2.652p
.save v(src)

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
print f0_mhz
.endc

.end
