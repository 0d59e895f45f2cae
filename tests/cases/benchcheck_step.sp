Step measure on a parallel RLC band-pass at 200 MHz and Q = 40, expect decay_ratio = 0.283
* The envelope falls as exp(-t/(2RC)), about exp(-80 ns/63.7 ns), and the 5 ns mean is one period.
.param acode=0
.param step_max={1/(40*(1 + acode)*200e6)}
.csparam step_max={step_max}
vsrc src 0 dc 0 pulse(0 10m 5n 100p 100p 1 2)
rsrc src rfout 1k
lres rfout bias 19.89n
cres rfout bias 31.83p
vbias bias 0 1.5
.options reltol=1e-4 method=trap

.control
tran 10p 105n 0 $&step_max

* Windows are index ranges on a uniform 10 ps grid. Vector arithmetic keeps the microvolt
* deviations on the 1.7 V output, which .meas would round to seven digits.
linearize v(rfout)
if length(time) lt 10500
  echo "step: the transient stopped short of 105 ns"
  quit 1
end
let wave = v(rfout)
let final = mean(wave[10000,10499])
let early = vecmax(abs(wave[500,2500] - final))
let late = vecmax(abs(wave[8500,10499] - final))
let decay_ratio = late/early
print decay_ratio
.endc

.end
