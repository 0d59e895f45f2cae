Polagil rail injection: 1 mA into VCM1, VCMH and VGL in turn, ripple on the rail and at B and OUT
.include spice/polagil_core.sp
.include benches/block_fixture.sp
.param acode=0

.include benches/core_ports.sp

xdut b l rfout vcm1 vcmh vgl ib_i1 ib_s0 ib_s1 ib_s2 ib_s3 ib_q0 ib_q1 ib_q2 ib_q3
+ en0 en1 en2 vdd 0 polagil_core

iinj1 0 vcm1 dc 0 ac 0
iinjh 0 vcmh dc 0 ac 0
iinjg 0 vgl dc 0 ac 0

.options reltol=1e-4 method=gear
.csparam setting={acode}
.save v(vcm1) v(vcmh) v(vgl) v(b) v(rfout)

.control
let f0 = (1 + setting)*200e6

* each rail in turn, at 1 MHz and at the setting's nominal f0

* vcm1
alter @iinj1[acmag] = 1m
ac lin 1 1meg 1meg
let vcm1_mv = 1e3*mag(v(vcm1))
let vcm1_b_mv = 1e3*mag(v(b))
let vcm1_out_mv = 1e3*mag(v(rfout))
print vcm1_mv vcm1_b_mv vcm1_out_mv
ac lin 1 $&f0 $&f0
let vcm1_f0_mv = 1e3*mag(v(vcm1))
let vcm1_b_f0_mv = 1e3*mag(v(b))
print vcm1_f0_mv vcm1_b_f0_mv
alter @iinj1[acmag] = 0

* vcmh
alter @iinjh[acmag] = 1m
ac lin 1 1meg 1meg
let vcmh_mv = 1e3*mag(v(vcmh))
let vcmh_b_mv = 1e3*mag(v(b))
let vcmh_out_mv = 1e3*mag(v(rfout))
print vcmh_mv vcmh_b_mv vcmh_out_mv
ac lin 1 $&f0 $&f0
let vcmh_f0_mv = 1e3*mag(v(vcmh))
let vcmh_b_f0_mv = 1e3*mag(v(b))
print vcmh_f0_mv vcmh_b_f0_mv
alter @iinjh[acmag] = 0

* vgl
alter @iinjg[acmag] = 1m
ac lin 1 1meg 1meg
let vgl_mv = 1e3*mag(v(vgl))
let vgl_b_mv = 1e3*mag(v(b))
let vgl_out_mv = 1e3*mag(v(rfout))
print vgl_mv vgl_b_mv vgl_out_mv
ac lin 1 $&f0 $&f0
let vgl_f0_mv = 1e3*mag(v(vgl))
let vgl_b_f0_mv = 1e3*mag(v(b))
print vgl_f0_mv vgl_b_f0_mv
alter @iinjg[acmag] = 0
.endc

.end
