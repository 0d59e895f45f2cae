Fixture ramped over 1 us at setting 3, halfway, expect en2_v = 0.300, vdd_v = 1.650, iptat_ua = 25.00, iq_ua = 5.00
* With ramp_time set, every source rises linearly from 0, as the start-up bench runs it with uic.
.include benches/fixture.sp
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rvdd vdd 0 1k
riptat iptat 0 10k
riq iq 0 10k
rpin0 en0 0 1k
rpin1 en1 0 1k
rpin2 en2 0 1k
rin rfin 0 50
rout rfout 0 50
.ends
.param acode=3 vdd=3.3 vdd_dig=1.2 ramp_time=1u
vsrc src 0 dc 0

.control
tran 10n 1u 0 10n uic
let en2_v = -1
let vdd_v = -1
let iptat_ua = -1
let iq_ua = -1
meas tran en2_v find v(en2) at=0.5u
meas tran vdd_v find v(vdd) at=0.5u
meas tran iptat_ua find i(viptat) at=0.5u
meas tran iq_ua find i(viq) at=0.5u
let iptat_ua = 1e6*iptat_ua
let iq_ua = 1e6*iq_ua
print en2_v
print vdd_v
print iptat_ua
print iq_ua
.endc

.end
