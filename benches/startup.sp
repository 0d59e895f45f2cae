Polagil start-up: supplies and references ramp from zero, then channel selection
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

* ramp, stimulus once the slowest bias node has settled, and the measured window
.param ramp_time=1u
.param stimulus_at=2.8u
.param window_from=3u
.param window_length=1u
.csparam stimulus_at={stimulus_at}
.csparam idle_from={stimulus_at - 200n}
.csparam window_from={window_from}
.csparam window_length={window_length}

* tone and blocker in series, 6.325 mV peak EMF each (-40 dBm available from 50 ohm)
* The frequencies are set from the AC peak, which the DC values of the fixture serve.
.param tone_emf=6.325m
.csparam tone_emf={tone_emf}
vtone tone 0 dc 0 ac 1 sin(0 {tone_emf} 200meg {stimulus_at})
vblocker src tone dc 0 sin(0 {tone_emf} 600meg {stimulus_at})

.options reltol=1e-4 method=gear
.save v(rfout) v(src)

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs

* from zero with uic, 200 ns of idle output before the stimulus kept
* A step limit of 20 points a blocker period keeps this run short, and reads the rejection
* about 0.4 dB high on a known band-pass, against 0.2 dB at the channel bench's 40 points.
let blocker_f = 3*$peak_f0
alter @vtone[sin] = [ 0 $&tone_emf $peak_f0 $&stimulus_at ]
alter @vblocker[sin] = [ 0 $&tone_emf $&blocker_f $&stimulus_at ]
let periods = floor(window_length*$peak_f0)
set tone_from = "$&window_from"
set tone_periods = "$&periods"
let step = 1/(120*$peak_f0)
let step_max = 1/(60*$peak_f0)
let stop = window_from + periods/$peak_f0
tran $&step $&stop $&idle_from $&step_max uic

* RFOUT idle before the stimulus, less the straight line of its drift, which leaks into neither
* bin: half its peak-to-peak over the tone expected from the AC gain. A leftover in the 3 f0 bin
* moves a 15 dB rejection by 1 dB at 2% of the tone, the bound here.
let inside = (time ge idle_from)*(time lt stimulus_at)
let share = mean(inside)
if share eq 0
  echo "startup: no RFOUT before the stimulus"
  quit 1
end
let offset = (time - idle_from)*1e9*inside
let level = v(rfout)*inside
let offset_mean = mean(offset)/share
let level_mean = mean(level)/share
let drift = (mean(offset*level)/share - offset_mean*level_mean)/(mean(offset*offset)/share - offset_mean^2)
let residual = (v(rfout) - level_mean - drift*(offset - offset_mean))*inside
let idle_ratio = (vecmax(residual) - vecmin(residual))/2/(tone_emf*$peak_gain)
print idle_ratio
if idle_ratio gt 0.02
  echo "startup: RFOUT is not quiet before the stimulus"
  quit 1
end

source $ROOT/benches/tone.ngs
print tone_gain_error_db
print rejection_db
.endc

.end
