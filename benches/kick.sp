Polagil kick: ringing of RFOUT after a short charge into the input, with no signal
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

* 10 mV of EMF for 100 ps pushes about 0.1 mA into the port for that time and moves B by a few
* millivolts, well inside the linear range. A smaller kick rings at under a microvolt at RFOUT,
* below the few microvolts that the output's DC level still drifts after the operating point.
.param kick_at=2n
.param kick_emf=10m
.param kick_width=100p
.param window=100n
.csparam kick_at={kick_at}
.csparam kick_end={kick_at + kick_width}
.csparam stop={kick_at + window}
vsrc src 0 dc 0 pulse(0 {kick_emf} {kick_at} 10p 10p {kick_width} 1)

* Trapezoidal integration keeps the decay rate, which gear's damping would bias.
.options reltol=1e-4 method=trap
.param step_max={1/(100*(1 + acode)*200e6)}
.csparam step_max={step_max}
.save v(rfout)

.control
tran $&step_max $&stop 0 $&step_max

* linearize fills its grid up to the stop time even when the analysis stopped early.
let finish = 0
let finish = time[length(time) - 1]
if finish lt 0.999*stop
  echo "kick: the transient stopped short of the window"
  quit 1
end
linearize v(rfout)
let count = length(time)
let spacing = time[1] - time[0]

* Half-cycle swings between extrema from 2 ns after the kick, summed for a line through log swing
* against time. Swings, not peaks about a baseline, ignore the drift of the output's DC level.
* Collecting stops at a hundredth (numerical floor) or a hundred times (limit cycle) the first
* swing, and under 1 nV a swing is rounding on that DC level.
let wave = v(rfout)
let index = floor((kick_end + 2n)/spacing + 0.5)
let extrema = 0
let first_time = 0
let last_time = 0
let first_swing = 0
let previous = 0
let n = 0
let sum_t = 0
let sum_y = 0
let sum_tt = 0
let sum_ty = 0
let sum_yy = 0
while index lt count - 1
  let rise = wave[index] - wave[index - 1]
  let fall = wave[index + 1] - wave[index]
  if (rise gt 0 and fall le 0) or (rise lt 0 and fall ge 0)
    let curve = fall - rise
    let shift = -0.5*(rise + fall)/curve
    let when = time[index] + shift*spacing
    let level = wave[index] + 0.25*(rise + fall)*shift
    if extrema eq 0
      let first_time = when
    else
      let swing = abs(level - previous)/2
      if n eq 0
        let first_swing = swing
      end
      if swing lt max(first_swing/100, 1e-9) or swing gt 100*first_swing
        break
      end
      let t = (when - kick_at)*1e9
      let y = ln(swing)
      let n = n + 1
      let sum_t = sum_t + t
      let sum_y = sum_y + y
      let sum_tt = sum_tt + t*t
      let sum_ty = sum_ty + t*y
      let sum_yy = sum_yy + y*y
      let last_time = when
    end
    let previous = level
    let extrema = extrema + 1
  end
  let index = index + 1
end
if n lt 6
  echo "kick: fewer than 6 half-cycles in the ringing"
  quit 1
end

* slope per ns, decided when 3 standard errors from zero
let spread = sum_tt - sum_t*sum_t/n
let slope = (sum_ty - sum_t*sum_y/n)/spread
let residual = sum_yy - sum_y*sum_y/n - slope*slope*spread
let error = sqrt(max(residual, 0)/(n - 2)/spread)
if abs(slope) lt 3*error
  echo "kick: the envelope neither grows nor decays beyond its scatter"
  quit 1
end

* pole s = sigma + j 2 pi f, with Q = |s|/(-2 sigma) negative for a growing mode
let sigma_per_us = 1e3*slope
let ring_mhz = n/(2*(last_time - first_time))/1e6
let pole_q = sqrt(sigma_per_us^2 + (2*pi*ring_mhz)^2)/(-2*sigma_per_us)
let half_cycles = n
print half_cycles
print sigma_per_us
print ring_mhz
print pole_q
.endc

.end
