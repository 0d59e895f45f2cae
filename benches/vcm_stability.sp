VCM_CORE and VCM_HI buffer stability and load steps

* supplies and PTAT references
vdd vdd 0 {vdd}
biptat 0 iptat i=50u*(273.15+temper)/300.15
biq 0 iq i=10u*(273.15+temper)/300.15
.param acode=0

xbias iptat iq vcm_core vcm_hi vcp vref_in vref_out ib_in ib_int1 ib_int2 ib_fb ib_out iq_q vdd 0 polagil_bias

* block bias diodes
xdin ib_in ib_in 0 0 sg13_hv_nmos w=20u l=4u ng=2
xdint1 ib_int1 ib_int1 0 0 sg13_hv_nmos w=20u l=4u ng=2
xdint2 ib_int2 ib_int2 0 0 sg13_hv_nmos w=20u l=4u ng=2
xdfb ib_fb ib_fb 0 0 sg13_hv_nmos w=20u l=4u ng=2
xdout ib_out ib_out 0 0 sg13_hv_nmos w=20u l=4u ng=2
xdq iq_q iq_q 0 0 sg13_hv_nmos w=4u l=4u ng=1

* core load on VCM_CORE: band-pass and low-pass capacitors, conveyor draw, load step
xcbp bp 0 cap_cmim w=25.8u l=25.8u
rbp vcm_core bp 90
xclp lp 0 cap_cmim w=12.9u l=12.9u
rlp vcm_core lp 100
icore vcm_core 0 dc {acode >= 3 ? 0.2m : 0.09m}
iload vcm_core 0 pulse(0 0.5m 1u 100p 100p 2u 20u)

* unit conveyors on VCM_HI draw about 60 uA at |A| = 0 and 640 uA at |A| = 3
ihi vcm_hi 0 dc {acode >= 3 ? 0.64m : 0.06m}
ihistep vcm_hi 0 pulse(0 0.5m 5u 100p 100p 2u 20u)

* Voltage injection in series with the VCM_CORE buffer's 1k sense resistor, written in its Norton
* form: an AC current across the resistor equals a series source of that current times the
* resistor. The resistor is read at 10 Hz, where the input gate takes no current. VCM_HI is an
* open-loop follower, so only its step response is measured.
iinj vcm_core xbias.sense dc 0 ac 1

.options method=gear reltol=1e-4

.control
op
let vcp_v = v(vdd) - v(vcp)
print vcp_v

ac dec 40 10 3g
let sense_ohm = real(v(xbias.sense)[0] - v(vcm_core)[0])
let loop = sense_ohm/v(xbias.sense) - 1
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac vcm_ugf when loop_db=0 fall=1
meas ac vcm_ugf_deg find loop_deg at=vcm_ugf
let vcm_pm_deg = 180 + vcm_ugf_deg
print vcm_pm_deg

tran 0.1n 8u 0 1n
meas tran vcm_pre avg v(vcm_core) from=0.8u to=0.999u
meas tran vcm_end avg v(vcm_core) from=2.9u to=2.999u
meas tran vcm_max max v(vcm_core) from=1u to=4u
meas tran vcm_min min v(vcm_core) from=1u to=4u
meas tran early_max max v(vcm_core) from=1u to=1.2u
meas tran early_min min v(vcm_core) from=1u to=1.2u
meas tran late_max max v(vcm_core) from=2u to=2.999u
meas tran late_min min v(vcm_core) from=2u to=2.999u
let vcm_step_mv = 1000*max(vcm_pre - vcm_min, vcm_max - vcm_pre)
let early = max(early_max - vcm_end, vcm_end - early_min)
let late = max(late_max - vcm_end, vcm_end - late_min)
let vcm_ring_ratio = late/early
print vcm_step_mv
print vcm_ring_ratio

meas tran vcmhi_pre avg v(vcm_hi) from=4.8u to=4.999u
meas tran vcmhi_end avg v(vcm_hi) from=6.9u to=6.999u
meas tran vcmhi_max max v(vcm_hi) from=5u to=8u
meas tran vcmhi_min min v(vcm_hi) from=5u to=8u
meas tran hi_early_max max v(vcm_hi) from=5u to=5.2u
meas tran hi_early_min min v(vcm_hi) from=5u to=5.2u
meas tran hi_late_max max v(vcm_hi) from=6u to=6.999u
meas tran hi_late_min min v(vcm_hi) from=6u to=6.999u
let vcmhi_step_mv = 1000*max(vcmhi_pre - vcmhi_min, vcmhi_max - vcmhi_pre)
let hi_early = max(hi_early_max - vcmhi_end, vcmhi_end - hi_early_min)
let hi_late = max(hi_late_max - vcmhi_end, vcmhi_end - hi_late_min)
let vcmhi_ring_ratio = hi_late/hi_early
print vcmhi_step_mv
print vcmhi_ring_ratio
.endc

.end
