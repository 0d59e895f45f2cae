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

* step bound for the idle check and the measured window (benches/step_bound.va)
nbound 0 step_bound
.model step_bound polagil_step_bound fine_from=0 fine_step=1n

.options reltol=1e-4 method=gear
.save v(rfout) v(src)

.control
pre_osdi $ROOT/build/osdi/polagil_step_bound.osdi
.endc

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs

* from zero with uic, 200 ns of idle output before the stimulus kept
* ngspice holds one step limit for a whole transient, so tran gives the power-up's 1 ns and the
* step bound holds the idle check and the measured window at 60 points a period of f0. Those 20
* points a blocker period read the rejection about 0.3 dB high on a known band-pass, against
* 0.2 dB at the channel bench's 40 points. At a 10 ns limit the power-up at slow_cold |A| = 0
* stopped on a step too small at 1.39 us.
let blocker_f = 3*$peak_f0
alter @vtone[sin] = [ 0 $&tone_emf $peak_f0 $&stimulus_at ]
alter @vblocker[sin] = [ 0 $&tone_emf $&blocker_f $&stimulus_at ]
let periods = floor(window_length*$peak_f0)
set tone_from = "$&window_from"
set tone_periods = "$&periods"
let step = 1/(120*$peak_f0)
let step_max = 1/(60*$peak_f0)
let stop = window_from + periods/$peak_f0
set idle_step = "$&step_max"
altermod @step_bound[fine_from] = idle_from
altermod @step_bound[fine_step] = step_max
* The transient pauses at the stimulus for the idle check, so that a run that fails it stops there.
stop when time = $&stimulus_at
tran $&step $&stop $&idle_from 1n uic
set idle_bench = startup
source $ROOT/benches/idle.ngs
resume
source $ROOT/benches/tone.ngs
print tone_gain_error_db
print rejection_db
.endc

.end
