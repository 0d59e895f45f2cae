Polagil tuning: centre frequency and Q at the setting and at setting 0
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

* 50-ohm source and load, AC-coupled
vsrc src 0 dc 0 ac 1
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
.options reltol=1e-4 method=gear rshunt=1e12
.csparam setting={acode}
.save v(rfout)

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
