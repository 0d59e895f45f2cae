Channel measure on a parallel RLC band-pass at 300 MHz and Q = 5, expect rejection_db = 22.52 (reads about 0.2 dB high at 40 points a blocker period)
* |H(f0)/H(3 f0)| = sqrt(1 + Q^2 (3 - 1/3)^2) for this band-pass, and the 1.5 V offset must not leak into either bin.
vtone src 0 dc 0 ac 1 sin(0 6.325m 200meg)
vblocker src tone_blocker dc 0 sin(0 6.325m 600meg)
rsrc tone_blocker rfout 1k
lres rfout bias 106.1n
cres rfout bias 2.652p
vbias bias 0 1.5
.options reltol=1e-4 method=gear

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
