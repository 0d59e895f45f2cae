Polagil channel selection: tone at f0 and blocker at 3 f0, -40 dBm each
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

* 50-ohm source with tone and blocker, 50-ohm load, both AC-coupled
* 6.325 mV peak EMF is -40 dBm available from 50 ohm. The frequencies are set from the AC peak.
vtone src 0 dc 0 ac 1 sin(0 6.325m 200meg)
vblocker src tone_blocker dc 0 sin(0 6.325m 600meg)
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
  echo "channel: no peak inside the sweep"
  quit 1
end
let below = top - 1
let above = top + 1
let shift = 0.5*(level[below] - level[above])/(level[below] - 2*level[top] + level[above])
let peak = exp((logf[top] + shift*(logf[above] - logf[top]))*ln(10))
set f0 = "$&peak"

* 120 points a period of f0, 20 periods after 150 ns
let blocker_f = 3*$f0
alter @vtone[sin] = [ 0 6.325m $f0 ]
alter @vblocker[sin] = [ 0 6.325m $&blocker_f ]
let step = 1/(120*$f0)
let stop = 150n + 20/$f0
tran $&step $&stop 150n $&step

* DFT of RFOUT at f0 and 3 f0 over whole periods of f0, on a uniform grid
linearize v(rfout)
let samples = 20*120
if length(time) lt samples
  echo "channel: the transient stopped short of the window"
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
