* Polagil block bench fixture: supply, enables, PTAT references and the bias cell

* setting enables, thermometer code through 1 kohm as in the filter's fixture
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
ven0 en0_drive 0 dc {en0}
ren0 en0_drive en0 1k
ven1 en1_drive 0 dc {en1}
ren1 en1_drive en1 1k
ven2 en2_drive 0 dc {en2}
ren2 en2_drive en2 1k

vdd vdd 0 dc {vdd}

* PTAT references
biptat 0 iptat i=50u*(273.15+temper)/300.15
biq 0 iq i=10u*(273.15+temper)/300.15

xbias iptat iq vcm1 vcmh vgl vref_in ib_in ib_out ib_i1 ib_s0 ib_s1 ib_s2 ib_s3
+ ib_q0 ib_q1 ib_q2 ib_q3 vdd 0 polagil_bias

* as in the filter's fixture, for the operating point at settings 1 to 3
.options rshunt=1e12 gmin=1e-10

* operating point fallback, as in benches/fixture.sp
.control
optran 1 1 1 10n 10u 10u
.endc
