Polagil tuning: centre frequency and Q at the setting and at setting 0
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

vsrc src 0 dc 0 ac 1

.options reltol=1e-4 method=gear
.csparam setting={acode}
.save v(rfout) v(src)

.control
set setting = "$&setting"

* setting first, then setting 0 on the same sample
foreach pass 1 0
  if $pass eq 0
    alterparam acode=0
    reset
  end
  ac dec 400 50meg 3g
  source $ROOT/benches/peak.ngs
  set centre$pass = "$peak_f0"
  set selectivity$pass = "$peak_q"
end

let f0_mhz = $centre1/1e6
let q = $selectivity1
let law_error_pct = 100*abs($centre1/$centre0/(1 + $setting) - 1)
print f0_mhz
print q
print law_error_pct
.endc

.end
