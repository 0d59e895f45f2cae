Polagil start-up: supplies and references ramp from zero, channel selection 3 to 4 us later
.include spice/polagil.sp
.param acode=0

* Every supply, enable and reference ramps from 0 in 1 us. The DC values serve the AC pass that
* finds f0, and the transient starts from zero with uic.
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven0 en0_drive 0 dc {en0} pwl(0 0 1u {en0})
ren0 en0_drive en0 1k
ven1 en1_drive 0 dc {en1} pwl(0 0 1u {en1})
ren1 en1_drive en1 1k
ven2 en2_drive 0 dc {en2} pwl(0 0 1u {en2})
ren2 en2_drive en2 1k
vramp ramp 0 dc 1 pwl(0 0 1u 1)
biptat 0 iptat i=50u*(273.15+temper)/300.15*v(ramp)
biq 0 iq i=10u*(273.15+temper)/300.15*v(ramp)

* tone and blocker at -40 dBm each from 2.8 us, 50-ohm source and load, both AC-coupled
vtone src 0 dc 0 ac 1 sin(0 6.325m 200meg 2.8u)
vblocker src tone_blocker dc 0 sin(0 6.325m 600meg 2.8u)
rsrc tone_blocker rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
.options reltol=1e-4 method=gear rshunt=1e12
.save v(rfout)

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
  echo "startup: no peak inside the sweep"
  quit 1
end
let below = top - 1
let above = top + 1
let shift = 0.5*(level[below] - level[above])/(level[below] - 2*level[top] + level[above])
let peak = exp((logf[top] + shift*(logf[above] - logf[top]))*ln(10))
set f0 = "$&peak"

* whole periods of f0 from 3 us
let blocker_f = 3*$f0
alter @vtone[sin] = [ 0 6.325m $f0 2.8u ]
alter @vblocker[sin] = [ 0 6.325m $&blocker_f 2.8u ]
let periods = floor(1u*$f0)
set periods = "$&periods"
* A step limit of 20 points a blocker period keeps this run short, and reads the rejection
* about 0.4 dB high on a known band-pass, against 0.2 dB at the channel bench's 40 points.
let step = 1/(120*$f0)
let step_max = 1/(60*$f0)
let stop = 3u + $periods/$f0
tran $&step $&stop 3u $&step_max uic

* DFT of RFOUT at f0 and 3 f0 over whole periods of f0, on a uniform grid
linearize v(rfout)
let samples = $periods*120
if length(time) lt samples
  echo "startup: the transient stopped short of the window"
  quit 1
end
let last = samples - 1
let wave = v(rfout)[0,last]
let phase = 2*pi*$f0*(time[0,last] - time[0])
let tone = 2*sqrt(mean(wave*cos(phase))^2 + mean(wave*sin(phase))^2)
let blocker = 2*sqrt(mean(wave*cos(3*phase))^2 + mean(wave*sin(3*phase))^2)
let rejection_db = 20*log10(tone/blocker)
print rejection_db
.endc

.end
