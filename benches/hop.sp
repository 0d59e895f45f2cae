Polagil setting change: the enables move from one setting to another, then channel selection
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0
.param hop_from=0

* change of the enables at hop_at, the stimulus 2 us after it, and the measured window
.param hop_at=20n
.param hop_edge=2n
.param stimulus_at=2.02u
.param window_from=2.22u
.param window_length=1u
.csparam hop_from={hop_from}
.csparam setting={acode}
.csparam hop_at={hop_at}
.csparam hop_end={hop_at + hop_edge}
.csparam stimulus_at={stimulus_at}
.csparam idle_from={stimulus_at - 200n}
.csparam window_from={window_from}
.csparam window_length={window_length}

* enables before and after the change, thermometer code
.csparam en0_from={hop_from >= 1 ? vdd_dig : 0}
.csparam en1_from={hop_from >= 2 ? vdd_dig : 0}
.csparam en2_from={hop_from >= 3 ? vdd_dig : 0}
.csparam en0_to={en0}
.csparam en1_to={en1}
.csparam en2_to={en2}

* tone and blocker in series, 6.325 mV peak EMF each (-40 dBm available from 50 ohm)
* The frequencies are set from the AC peak at the setting after the change.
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
let settings_given = 0
let settings_given = (hop_from eq floor(hop_from))*(setting eq floor(setting))
let settings_given = settings_given*(hop_from ge 0)*(hop_from le 3)*(setting ge 0)*(setting le 3)
if settings_given eq 0 or hop_from eq setting
  echo "hop: the settings before and after the change must be two of 0 to 3, not $&hop_from and $&setting"
  quit 1
end

ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs

* The operating point takes the enables at the earlier setting, and they move with 2 ns edges.
alter @ven0[dc] = $&en0_from
alter @ven1[dc] = $&en1_from
alter @ven2[dc] = $&en2_from
alter @ven0[pwl] = [ 0 $&en0_from $&hop_at $&en0_from $&hop_end $&en0_to ]
alter @ven1[pwl] = [ 0 $&en1_from $&hop_at $&en1_from $&hop_end $&en1_to ]
alter @ven2[pwl] = [ 0 $&en2_from $&hop_at $&en2_from $&hop_end $&en2_to ]

* 200 ns of idle output before the stimulus kept
* As in the start-up bench, tran gives the 1 ns limit of the settling after the change and the
* step bound holds the idle check and the measured window at 60 points a period of f0.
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
tran $&step $&stop $&idle_from 1n
set idle_bench = hop
source $ROOT/benches/idle.ngs
resume
source $ROOT/benches/tone.ngs
print tone_gain_error_db
print rejection_db
.endc

.end
