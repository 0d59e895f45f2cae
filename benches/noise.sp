Polagil noise: input-referred density at f0 of the setting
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

* 50-ohm source and load, AC-coupled
vsrc src 0 dc 0 ac 1
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
.options reltol=1e-4 method=gear rshunt=1e12

.control
ac dec 200 50meg 3g

* peak of RFOUT, refined by a parabola in dB over log frequency
let gain = mag(v(rfout))
let level = db(v(rfout))
let logf = log10(real(frequency))
let count = length(gain)
let top = 0
let index = 1
while index lt count
  if gain[index] gt gain[top]
    let top = index
  end
  let index = index + 1
end
if top eq 0 or top eq count - 1
  echo "noise: no peak inside the sweep"
  quit 1
end
let below = top - 1
let above = top + 1
let shift = 0.5*(level[below] - level[above])/(level[below] - 2*level[top] + level[above])
let peak = exp((logf[top] + shift*(logf[above] - logf[top]))*ln(10))
set f0 = "$&peak"

* Output noise over the gain from the source EMF: it holds the 50-ohm source resistor, the filter,
* the 50-ohm load and the enable resistors, and the source alone gives 0.91 nV/rtHz at 27 C.
* The reference currents are ideal sources and add none.
noise v(rfout) vsrc lin 1 $f0 $f0
setplot noise1
let vin_nv = inoise_spectrum*1e9
print vin_nv
.endc

.end
