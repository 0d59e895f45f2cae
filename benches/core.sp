Polagil core alone: tuning law from node B to OUT between port models
.include benches/block_fixture.sp
.param acode=0

* conv_in seen from B, fitted at f0 of each setting by the ports bench
* (signoff sim signoff/polagil.toml ports --corner tt --at acode=N, 2026-12-23 15:05 UTC, schematic).
* The corners move R by -38% to +16% (slow_cold and fast_hot at setting 3) and C by +-10%.
* R returns to VCM1, where INT1 holds B, so it carries no DC. The source's DC is the net current
* that the conveyor delivers into B.
.param in_r={acode == 0 ? 2388k : acode == 1 ? 1400k : acode == 2 ? 719k : 349k}
.param in_c={acode == 0 ? 50.1f : acode == 1 ? 51.2f : acode == 2 ? 52.5f : 53.7f}
.param in_dc={acode == 0 ? 0.28u : acode == 1 ? 0.57u : acode == 2 ? 0.86u : 1.14u}

* Drive of 1 mA per volt of src into B. peak.ngs reads v(rfout)/v(src), so the core's OUT is
* named rfout in this bench.
vsrc src 0 dc 0 ac 1
gdrive 0 b src 0 1m
idrive 0 b dc {in_dc}
rin b vcm1 {in_r}
cin b 0 {in_c}

xdut b l rfout vcm1 vcmh vgl ib_i1 ib_s0 ib_s1 ib_s2 ib_s3 ib_q0 ib_q1 ib_q2 ib_q3
+ en0 en1 en2 vdd 0 polagil_core

* conv_out's input, from the same runs: 353 to 388 ohm and 46 to 49 fF at every setting and
* corner, returned to the level that the input takes at each corner (1.146 V at slow_cold,
* 1.131 V at tt, 1.093 V at fast_hot). The level is keyed by the supply, which differs at each
* corner. The core's operating point is not found at slow_cold, settings 2 and 3, with the return
* at the tt level, nor with the return as a behavioural source.
.param out_level={vdd < 3.15 ? 1.146 : vdd > 3.45 ? 1.093 : 1.131}
vreturn out_return 0 dc {out_level}
rout rfout out_return 370
cout rfout 0 47f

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
