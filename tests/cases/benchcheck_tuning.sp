Tuning measure on a parallel RLC band-pass, expect f0_mhz = 600.08, q = 5.00, law_error_pct = 0.00 at acode 1
* Q = R sqrt(C/L) and f0 = 1/(2 pi sqrt(LC)) are exact for this band-pass. C falls as 1/(1+acode)^2
* and R rises as 1+acode, so f0 follows the tuning law and Q stays at 5.
.param acode=1
.csparam setting={acode}
vsrc src 0 dc 0 ac 1
rsrc src rfout {1k*(1+acode)}
lres rfout 0 106.1n
cres rfout 0 {2.652p/(1+acode)**2}

.control
set setting = "$&setting"

* setting first, then setting 0 on the same sample
foreach pass 1 0
  if $pass eq 0
    alterparam acode=0
    reset
  end
  ac dec 400 50meg 3g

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
    echo "tuning: no peak inside the sweep"
    quit 1
  end
  let below = top - 1
  let above = top + 1
  let curve = level[below] - 2*level[top] + level[above]
  let shift = 0.5*(level[below] - level[above])/curve
  let peak_log = logf[top] + shift*(logf[above] - logf[top])
  let peak_db = level[top] - 0.25*(level[below] - level[above])*shift
  let half = peak_db - 10*log10(2)

  * -3 dB edges, interpolated in dB over log frequency
  let edge = top
  while edge gt 0
    let edge = edge - 1
    if level[edge] lt half
      break
    end
  end
  if level[edge] ge half
    echo "tuning: no lower -3 dB edge inside the sweep"
    quit 1
  end
  let next = edge + 1
  let low_log = logf[edge] + (half - level[edge])*(logf[next] - logf[edge])/(level[next] - level[edge])
  let edge = top
  while edge lt count - 1
    let edge = edge + 1
    if level[edge] lt half
      break
    end
  end
  if level[edge] ge half
    echo "tuning: no upper -3 dB edge inside the sweep"
    quit 1
  end
  let next = edge - 1
  let high_log = logf[edge] + (half - level[edge])*(logf[next] - logf[edge])/(level[next] - level[edge])

  let centre = exp(peak_log*ln(10))
  let width = exp(high_log*ln(10)) - exp(low_log*ln(10))
  let selectivity = centre/width
  set centre$pass = "$&centre"
  set selectivity$pass = "$&selectivity"
end

let f0_mhz = $centre1/1e6
let q = $selectivity1
let law_error_pct = 100*abs($centre1/$centre0/(1 + $setting) - 1)
print f0_mhz
print q
print law_error_pct
.endc

.end
