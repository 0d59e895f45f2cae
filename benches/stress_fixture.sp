Polagil stress fixture: supply ramp, then tone and blocker at -25 dBm each
.include spice/polagil.sp

* acode comes from the run's header, and a default here would override it.
.param f0={(1 + acode)*200e6}

* setting enables, supply and references, all ramped from 0 in 300 ns
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
vdd vdd 0 pwl(0 0 300n {vdd})
ven0 en0_drive 0 pwl(0 0 300n {en0})
ren0 en0_drive en0 1k
ven1 en1_drive 0 pwl(0 0 300n {en1})
ren1 en1_drive en1 1k
ven2 en2_drive 0 pwl(0 0 300n {en2})
ren2 en2_drive en2 1k
biptat 0 iptat i=50u*(273.15+temper)/300.15*min(time/300n, 1)
biq 0 iq i=10u*(273.15+temper)/300.15*min(time/300n, 1)

* tone and blocker, 35.57 mV peak EMF each (-25 dBm available), from 450 ns to 600 ns (30 periods of f0 at |A| = 0, more above)
.param burst_start=450n

vtone src 0 sin(0 35.57m {f0} {burst_start})
vblocker src tone_blocker sin(0 35.57m {3*f0} {burst_start})
rsrc tone_blocker rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
.options reltol=1e-4 method=gear rshunt=1e12
.param step_max={1/(60*f0)}
.tran 10p 0.6u 0 {step_max} uic

.end
