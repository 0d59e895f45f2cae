Polagil noise split: output noise at f0 of the setting, written per device for grouping by block
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

vsrc src 0 dc 0 ac 1

.options reltol=1e-4 method=gear

.control
ac dec 200 50meg 3g
source $ROOT/benches/peak.ngs

* one summary point, so the noise plot holds every device's output density
noise v(rfout) vsrc lin 1 $peak_f0 $peak_f0 1
setplot noise1
set filetype = ascii
write noise_devices.raw all
let f0_mhz = $peak_f0/1e6
let vin_nv = inoise_spectrum*1e9
print f0_mhz
print vin_nv
.endc

.end
