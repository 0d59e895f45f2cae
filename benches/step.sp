Polagil step response: 10 mV step at the source, ringing 80 to 100 ns against 0 to 20 ns after it
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

* 10 mV step in the source EMF at 5 ns
vsrc src 0 dc 0 pulse(0 10m 5n 100p 100p 1 2)

* Trapezoidal integration: gear damps the ringing by about 7% over 80 ns at 40 points a period.
.options reltol=1e-4 method=trap
.param step_max={1/(80*(1 + acode)*200e6)}
.csparam step_max={step_max}
.save v(rfout)

.control
tran 10p 105n 0 $&step_max

* linearize fills its grid up to 105 ns even when the analysis stopped early.
let finish = 0
let finish = time[length(time) - 1]
if finish lt 104.9n
  echo "step: the transient stopped short of 105 ns"
  quit 1
end

* Windows are index ranges on a uniform 10 ps grid. Vector arithmetic keeps the microvolt
* deviations on the 1.7 V output, which .meas would round to seven digits.
linearize v(rfout)
let wave = v(rfout)
let final = mean(wave[10000,10499])
let early = vecmax(abs(wave[500,2500] - final))
let late = vecmax(abs(wave[8500,10499] - final))
let decay_ratio = late/early
print decay_ratio
.endc

.end
