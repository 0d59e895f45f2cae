Fixture at setting 2 and 85 C, expect en0_v = 0.600, en1_v = 0.600, en2_v = 0.000 +- 0.001, vdd_v = 3.300, iptat_ua = 59.66, iq_ua = 11.93
* Each enable drives 1 kohm through its 1 kohm, and the references scale as (273.15 + T)/300.15.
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
.param acode=2 vdd=3.3 vdd_dig=1.2
.temp 85
vsrc src 0 dc 0

.control
op
let en0_v = v(en0)
let en1_v = v(en1)
let en2_v = v(en2)
let vdd_v = v(vdd)
let iptat_ua = 1e6*i(viptat)
let iq_ua = 1e6*i(viq)
print en0_v
print en1_v
print en2_v
print vdd_v
print iptat_ua
print iq_ua
.endc

.end
