A second AC run whose operating point fails, fails with "peak: no new AC plot since the last peak"
* The second analysis leaves the first one's plot current, which must not be measured twice.
.param broken=0
vsrc src 0 dc 0 ac 1
gdrive 0 rfout src 0 1m
rtank rfout 0 1k
ltank rfout 0 106.1n
ctank rfout 0 2.652p
* Once broken, the current out of trap is at least 1 A whatever its voltage, so no DC solution.
btrap trap 0 i = {broken}*(1 + v(trap)*v(trap))
rtrap trap 0 1

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
alterparam broken=1
reset
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let f0_mhz = $peak_f0/1e6
print f0_mhz
.endc

.end
