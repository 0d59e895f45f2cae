Polagil core alone: tuning law from node B to OUT between port models
.include benches/block_fixture.sp
.param acode=0

.include benches/core_ports.sp

* Drive of 1 mA per volt of src into B. peak.ngs reads v(rfout)/v(src), so the core's OUT is
* named rfout in this bench.
vsrc src 0 dc 0 ac 1
gdrive 0 b src 0 1m

xdut b l rfout vcm1 vcmh vgl ib_i1 ib_s0 ib_s1 ib_s2 ib_s3 ib_q0 ib_q1 ib_q2 ib_q3
+ en0 en1 en2 vdd 0 polagil_core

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
let f0_base_mhz = $centre0/1e6
let q = $selectivity1
let law_error_pct = 100*abs($centre1/$centre0/(1 + $setting) - 1)
print f0_mhz
print f0_base_mhz
print q
print law_error_pct
.endc

.end
