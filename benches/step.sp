Polagil step response: 10 mV step at the source, ringing 80 to 100 ns against 0 to 20 ns after it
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

* supply and PTAT references
vdd vdd 0 {vdd}
biptat 0 iptat i=50u*(273.15+temper)/300.15
biq 0 iq i=10u*(273.15+temper)/300.15

* 50-ohm source with a 10 mV step at 5 ns, 50-ohm load, both AC-coupled
vsrc src 0 dc 0 pulse(0 10m 5n 100p 100p 1 2)
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
* Trapezoidal integration: gear damps the ringing by about 7% over 80 ns at 40 points a period.
.options reltol=1e-4 method=trap rshunt=1e12
.param step_max={1/(80*(1 + acode)*200e6)}
.csparam step_max={step_max}
.save v(rfout)

.control
tran 10p 105n 0 $&step_max

* Windows are index ranges on a uniform 10 ps grid. Vector arithmetic keeps the microvolt
* deviations on the 1.7 V output, which .meas would round to seven digits.
linearize v(rfout)
if length(time) lt 10500
  echo "step: the transient stopped short of 105 ns"
  quit 1
end
let wave = v(rfout)
let final = mean(wave[10000,10499])
let early = vecmax(abs(wave[500,2500] - final))
let late = vecmax(abs(wave[8500,10499] - final))
let decay_ratio = late/early
print decay_ratio
.endc

.end
