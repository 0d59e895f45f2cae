Polagil level sweep: tone alone at f0, written out for its gain and third harmonic
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

* available power from the 50-ohm source, as peak EMF
.param level_dbm=-40
.param tone_emf={sqrt(8*50*1e-3*10**(level_dbm/10))}
.csparam tone_emf={tone_emf}
vsrc src 0 dc 0 ac 1 sin(0 {tone_emf} 200meg)

.options reltol=1e-4 method=gear
.save v(rfout) v(src)

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs
let peak_f0_hz = $peak_f0
let peak_gain = $peak_gain
print peak_f0_hz
print peak_gain

* 120 points a period of f0, 20 periods after 150 ns, on a uniform grid for tone_level.tcl
alter @vsrc[sin] = [ 0 $&tone_emf $peak_f0 ]
let step = 1/(120*$peak_f0)
let stop = 150n + 20/$peak_f0
set stop_time = "$&stop"
tran $&step $&stop 150n $&step
let finish = 0
let finish = time[length(time) - 1]
if finish lt 0.999*$stop_time
  echo "level: the transient stopped short of the window"
  quit 1
end
linearize v(rfout) v(src)
set wr_singlescale
set wr_vecnames
wrdata tone_level.txt v(rfout) v(src)
.endc

.end
