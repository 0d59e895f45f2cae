Power measure on resistors in place of the filter, expect power_mw = 13.076 at acode 3
* 3.3 V into 1 kohm, 50 uA and 10 uA into 10 kohm each, and each 1.2 V enable into 1 kohm plus 1 kohm.
.param acode=3 vdd=3.3 vdd_dig=1.2
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
ven0 en0_drive 0 {en0}
ren0 en0_drive en0 1k
ven1 en1_drive 0 {en1}
ren1 en1_drive en1 1k
ven2 en2_drive 0 {en2}
ren2 en2_drive en2 1k
vdd vdd 0 {vdd}
viptat 0 iptat_return 0
biptat iptat_return iptat i=50u*(273.15+temper)/300.15
viq 0 iq_return 0
biq iq_return iq i=10u*(273.15+temper)/300.15
rvdd vdd 0 1k
riptat iptat 0 10k
riq iq 0 10k
rpin0 en0 0 1k
rpin1 en1 0 1k
rpin2 en2 0 1k
.save v(vdd) i(vdd) v(iptat) i(viptat) v(iq) i(viq)
.save v(en0_drive) i(ven0) v(en1_drive) i(ven1) v(en2_drive) i(ven2)

.control
* The operating point can fail silently into a transient one, so the draw is averaged over a transient.
tran 100p 30n 0 100p
let draw = -v(vdd)*i(vdd) + v(iptat)*i(viptat) + v(iq)*i(viq) - v(en0_drive)*i(ven0) - v(en1_drive)*i(ven1) - v(en2_drive)*i(ven2)
let power_w = -1e30
meas tran power_w avg draw from=10n to=30n
if power_w eq -1e30
  echo "power: the average failed"
  quit 1
end
let power_mw = power_w*1e3
print power_mw
.endc

.end
