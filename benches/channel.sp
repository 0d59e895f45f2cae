Polagil channel selection: tone at f0 and blocker at 3 f0, -40 dBm each
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

* tone and blocker in series, 6.325 mV peak EMF each (-40 dBm available from 50 ohm)
* The frequencies are set from the AC peak.
.param tone_emf=6.325m
.csparam tone_emf={tone_emf}
vtone tone 0 dc 0 ac 1 sin(0 {tone_emf} 200meg)
vblocker src tone dc 0 sin(0 {tone_emf} 600meg)

.options reltol=1e-4 method=gear
.save v(rfout) v(src)

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs

* 120 points a period of f0, 20 periods after 150 ns
let blocker_f = 3*$peak_f0
alter @vtone[sin] = [ 0 $&tone_emf $peak_f0 ]
alter @vblocker[sin] = [ 0 $&tone_emf $&blocker_f ]
let step = 1/(120*$peak_f0)
let stop = 150n + 20/$peak_f0
tran $&step $&stop 150n $&step
set tone_from = 150n
set tone_periods = 20
source $ROOT/benches/tone.ngs
print tone_gain_error_db
print rejection_db
.endc

.end
