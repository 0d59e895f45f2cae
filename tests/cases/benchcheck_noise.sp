Noise measure on a 50-ohm input and a noiseless band-pass gain, expect vin_nv = 1.287 at 27 C
* Source and input resistors in parallel give sqrt(4kT x 25 ohm) at the pin, over a gain of 1/2 from the EMF.
vsrc src 0 dc 0 ac 1
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
rdut rfin 0 50
edut drive 0 rfin 0 10
rfeed drive rfout 1k noisy=0
lres rfout 0 106.1n
cres rfout 0 2.652p
cout rfout rfout_ac 1n
rload rfout_ac 0 50 noisy=0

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
