Polagil power: supply, bias and enable sources with no input
.include spice/polagil.sp
.include build/opguess/polagil.inc
.param acode=0

* setting enables, thermometer code
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
ven0 en0_drive 0 {en0}
ren0 en0_drive en0 1k
ven1 en1_drive 0 {en1}
ren1 en1_drive en1 1k
ven2 en2_drive 0 {en2}
ren2 en2_drive en2 1k

* supply
vdd vdd 0 {vdd}

* PTAT references through sense sources
viptat 0 iptat_return 0
biptat iptat_return iptat i=50u*(273.15+temper)/300.15
viq 0 iq_return 0
biq iq_return iq i=10u*(273.15+temper)/300.15

* quiet 50-ohm source and load, AC-coupled
rsrc 0 rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
.options reltol=1e-4 method=gear rshunt=1e12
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
