Polagil noise: input-referred density at f0 of the setting
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

vsrc src 0 dc 0 ac 1

.options reltol=1e-4 method=gear

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs

* Output noise over the gain from the source EMF: it holds the 50-ohm source resistor, the filter,
* the 50-ohm load and the enable resistors, and the source alone gives 0.91 nV/rtHz at 27 C.
* The reference currents are ideal sources and add none.
noise v(rfout) vsrc lin 1 $peak_f0 $peak_f0
setplot noise1
let vin_nv = inoise_spectrum*1e9
print vin_nv
.endc

.end
