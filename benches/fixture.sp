* Polagil bench fixture around the filter, driven from node src

* Supply, enables and references rise from 0 over ramp_time when a bench sets it, and hold their
* DC value otherwise. The DC values serve every operating point either way.
.param ramp_time=0
.param ramp_end={max(ramp_time, 1p)}
.param ramp_from={ramp_time > 0 ? 0 : 1}
vramp ramp 0 dc 1 pwl(0 {ramp_from} {ramp_end} 1)

* setting enables, thermometer code
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
ven0 en0_drive 0 dc {en0} pwl(0 {ramp_from*en0} {ramp_end} {en0})
ren0 en0_drive en0 1k
ven1 en1_drive 0 dc {en1} pwl(0 {ramp_from*en1} {ramp_end} {en1})
ren1 en1_drive en1 1k
ven2 en2_drive 0 dc {en2} pwl(0 {ramp_from*en2} {ramp_end} {en2})
ren2 en2_drive en2 1k

* supply
vdd vdd 0 dc {vdd} pwl(0 {ramp_from*vdd} {ramp_end} {vdd})

* PTAT references, each through a sense source
viptat 0 iptat_return 0
biptat iptat_return iptat i=50u*(273.15+temper)/300.15*v(ramp)
viq 0 iq_return 0
biq iq_return iq i=10u*(273.15+temper)/300.15*v(ramp)

* 50-ohm source from node src and 50-ohm load, both AC-coupled
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point stalls in gmin and source stepping at settings 1 to 3 with the default
* gmin of 1e-12 S. At 1e-10 S source stepping completes; a junction leaks 0.1 nA per volt more.
* The 1e12 ohm shunt on every node draws picoamperes and adds no noise.
.options rshunt=1e12 gmin=1e-10

* operating point fallback
* Gmin and source stepping still fail in some mismatch samples. The transient fallback then ramps
* the supplies over 10 us as a raised cosine. Its stop must equal the ramp time: this ngspice keeps
* the last source factor for the analyses that follow, and the cosine is back at zero at twice it.
.control
optran 1 1 1 10n 10u 10u
.endc
