Polagil power: supply, bias and enable sources with no input
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

vsrc src 0 dc 0

.options reltol=1e-4 method=gear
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
