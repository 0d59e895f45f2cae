Polagil power-up tuning: centre frequency, Q and law from the state that a power-up from zero reaches
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

* Supply, references and enables rise from zero over 0.5 us (benches/fixture.sp). The state is
* read over the last 300 ns of 2.5 us, at a 50 ps step held by the step bound.
.param ramp_time=0.5u
.param settle_from=2.2u
.param settle_to=2.5u
.csparam settle_from={settle_from}
.csparam settle_to={settle_to}
.csparam setting={acode}
* law=0 leaves out the power-up at setting 0 and the law error, for runs that judge Q and B alone
.param law=1
.csparam law_pass={law}
* the enables' drive level, printed with the figures
.csparam enable_level={vdd_dig}

* Operating-point guesses on the core's nodes and rails from the power-up's last point
.param guess=0 ns_b=0 ns_l=0 ns_vcm1=0 ns_vcmh=0
.if (guess == 1)
.nodeset v(xdut.b)={ns_b} v(xdut.l)={ns_l} v(xdut.vcm1)={ns_vcm1} v(xdut.vcmh)={ns_vcmh}
.endif

* AC source, and the pulse of the fallback below: 10 mV for 0.1 ns with 0.2 ns edges, at
* pulse_at (never, unless the fallback sets it)
.param pulse_at=1
.param pulse_span=200n
.csparam pulse_span={pulse_span}
vsrc src 0 dc 0 ac 1 pulse(0 10m {pulse_at} 0.2n 0.2n 0.1n 1)

* step bound for the settled window (benches/step_bound.va)
nbound 0 step_bound
.model step_bound polagil_step_bound fine_from=0 fine_step=50p

.options reltol=1e-4 method=gear
.save v(rfout) v(src) v(xdut.b) v(xdut.l) v(xdut.vcm1) v(xdut.vcmh)

.control
pre_osdi $ROOT/build/osdi/polagil_step_bound.osdi
.endc

.control
set setting = "$&setting"
let enable_level_v = enable_level
print enable_level_v

* the setting, then setting 0, each from its own power-up; setting 0 alone needs one pass
set passes = ( 1 0 )
if law_pass eq 0
  set passes = ( 1 )
end
if $setting eq 0
  set passes = ( 0 )
end
foreach pass $passes
  set pass_setting = "$setting"
  alterparam guess=0
  if $pass eq 0
    alterparam acode=0
    reset
    set pass_setting = 0
  end

  * The step bound's window goes after each reset, which reloads the model's defaults.
  altermod @step_bound[fine_from] = settle_from

  * power-up from zero, 0.5 ns step limit until the window: at 1 ns the fast_hot power-up at
  * |A| = 3 stopped on a step too small at 0.40 us
  tran 50p $&settle_to $&settle_from 0.5n uic
  let count = 0
  let count = length(time)
  foreach node b l vcm1 vcmh
    let found = 0
    let found = length(v(xdut.$node)) eq count
    if found eq 0
      echo "powerup: no v(xdut.$node) in the transient"
      quit 1
    end
  end
  if count lt 100
    echo "powerup: no settled window in the transient"
    quit 1
  end
  let last = count - 1
  if time[last] lt 0.999*settle_to
    echo "powerup: the transient stopped short of the window"
    quit 1
  end

  * B's swing in the window less the straight line of its drift, peak to peak
  let offset = (time - time[0])*1e9
  let level = v(xdut.b)
  let drift = (mean(offset*level) - mean(offset)*mean(level))/(mean(offset*offset) - mean(offset)^2)
  let residual = level - mean(level) - drift*(offset - mean(offset))
  let swing = 1000*(vecmax(residual) - vecmin(residual))
  set swing$pass = "$&swing"
  set swing_now = "$&swing"

  * the state reached
  let final_b = v(xdut.b)[last]
  let final_l = v(xdut.l)[last]
  let final_vcm1 = v(xdut.vcm1)[last]
  let final_vcmh = v(xdut.vcmh)[last]
  set guess_b = "$&final_b"
  set guess_l = "$&final_l"
  set guess_vcm1 = "$&final_vcm1"
  set guess_vcmh = "$&final_vcmh"

  * how far the state still moves over the window, the largest of the four nodes, in mV
  let state_drift = 0
  foreach node b l vcm1 vcmh
    let moved = abs(v(xdut.$node)[last] - v(xdut.$node)[0])
    let state_drift = state_drift + (moved - state_drift)*(moved gt state_drift)
  end
  let state_drift = 1000*state_drift
  set drift_now = "$&state_drift"

  * The AC runs from the operating point when that is the state reached: within 10 mV of the
  * last point on each node. The power-up's last point guesses it first (nodesets), since at
  * 85 C the plain operating point fails in Newton at setting 0; the plain one follows where the
  * guessed one is another state. An oscillating B has no state to compare, and takes the plain
  * operating point.
  * ngspice's transient operating point, a 4 us ramp at 2 ns, took minutes per try at tt, 85 C,
  * and ended with VCM1 at 0 V at setting 0 (3.0 V) and setting 3 (3.6 V), where the state check
  * rejects it: a settled state takes a short one, which ends in seconds, and the pulse response
  * below where no operating point equals the state. An oscillating B keeps the long one, whose
  * operating point is the AC's.
  set tries = ( 1 0 )
  optran 1 1 1 1n 20n 20n
  if $swing_now ge 10
    set tries = ( 0 )
    optran 1 1 1 2n 4u 4u
  end
  foreach try $tries
    if $try eq 1
      alterparam ns_b = $guess_b
      alterparam ns_l = $guess_l
      alterparam ns_vcm1 = $guess_vcm1
      alterparam ns_vcmh = $guess_vcmh
    end
    alterparam guess = $try
    reset
    op
    * a failed op leaves the transient plot current, whose vectors are no operating point
    let op_points = length(v(xdut.b))
    let error_b = abs(v(xdut.b) - $guess_b)
    let error_l = abs(v(xdut.l) - $guess_l)
    let error_vcm1 = abs(v(xdut.vcm1) - $guess_vcm1)
    let error_vcmh = abs(v(xdut.vcmh) - $guess_vcmh)
    let state_error = error_b
    foreach node l vcm1 vcmh
      let state_error = state_error + (error_$node - state_error)*(error_$node gt state_error)
    end
    let state_error = 1000*state_error
    if op_points ne 1
      let state_error = 1e6
    end
    set state_error_now = "$&state_error"
    echo "state at setting $pass_setting: B swing $swing_now mV, L $guess_l V, VCMH $guess_vcmh V, VCM1 $guess_vcm1 V, drift $drift_now mV, operating point $state_error_now mV from that state (guesses $try)"
    let done = ($swing_now ge 10) or (state_error le 10)
    if done
      break
    end
  end
  set state_error$pass = "$state_error_now"

  if done
    ac dec 400 50meg 3g
  else
    if $drift_now gt 10
      echo "powerup: no operating point at the state reached, and the state moves $drift_now mV over the window"
      quit 1
    end
    * No operating point equals a state that holds within 10 mV over the window (tt, 85 C,
    * |A| = 3): S21 from the response to the pulse at the end of the same power-up, over
    * pulse_span at a 7 ps step, as the ratio of the two spectra at steps of 1/span. Gear
    * at 50 ps puts a tank at 850 MHz 2.3% low; at 10 ps within 0.1% (run by hand).
    * spec's transform runs with exp(+j w t), so both are conjugated to the AC sign convention,
    * which the sign of Q needs. spec takes no step under 1/span, and strays from the transform
    * at a step that is not a multiple of it (ngspice 45: a tank's gain read 8 times too high at
    * 1.002/span), hence 1.00001/span of the linearized response.
    echo "state at setting $pass_setting: no operating point at the state reached; S21 from a 10 mV pulse at the state"
    alterparam guess = 0
    alterparam pulse_at = $&settle_to
    reset
    altermod @step_bound[fine_from] = settle_to
    * The step is 7 ps, off the span's grid: at 10 ps the last step came out 6e-22 s short and
    * ngspice stopped on a step too small (tt, 85 C, 3.6 V, setting 3).
    let pulse_end = settle_to + pulse_span
    set pulse_end_s = "$&pulse_end"
    altermod @step_bound[fine_step] = 7p
    tran 10p $pulse_end_s $&settle_to 0.5n uic
    let count = 0
    let count = length(time)
    if count lt 100
      echo "powerup: no pulse response in the transient"
      quit 1
    end
    if time[count - 1] lt $pulse_end_s - 0.1n
      echo "powerup: the pulse response stopped short of its span"
      quit 1
    end
    linearize v(rfout) v(src)
    set specwindow = rectangular
    let lin_count = length(time)
    let lin_span = time[lin_count - 1] - time[0]
    let spec_step = 1.00001/lin_span
    spec 50meg 3g $&spec_step v(rfout) v(src)
    let rfout = real(v(rfout)) - j(imag(v(rfout)))
    let src = real(v(src)) - j(imag(v(src)))
    alterparam pulse_at = 1
  end
  source $ROOT/benches/peak.ngs
  set centre$pass = "$peak_f0"
  set selectivity$pass = "$peak_q"
end

if $setting eq 0
  set centre1 = "$centre0"
  set selectivity1 = "$selectivity0"
  set swing1 = "$swing0"
  set state_error1 = "$state_error0"
end
let b_swing_mv = $swing1
let state_error_mv = $state_error1
let f0_mhz = $centre1/1e6
let q = $selectivity1
print b_swing_mv
print state_error_mv
print f0_mhz
print q
if law_pass ne 0
  let law_error_pct = 100*abs($centre1/$centre0/(1 + $setting) - 1)
  print law_error_pct
end
.endc

.end
