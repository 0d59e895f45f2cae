Polagil unit conveyor characterisation: transconductance, R_X and the Y-to-Z and Z/X transfers
.include spice/polagil_core.sp

* ideal supply and rail in this bench only, at the filter's VCMH
vdd vdd 0 {vdd}
.param rail=1.07
.csparam rail={rail}
vx x 0 dc {rail}
bib 0 nb i=25u*(273.15+temper)/300.15
xsb nb vdd pb vdd 0 polagil_slice_bias

* unit from Y to a held Z; Z sits at the filter's B level
vy y 0 dc {rail - 0.13} ac 1
vz z 0 dc 1.5
xu y x z pb vdd 0 polagil_conv_int

.control
* Y where Z carries the 50 uA of the unit's B source
let ylo = rail - 0.5
let yhi = rail + 0.2
dc vy $&ylo $&yhi 1m
let iz = -i(vz)
meas dc ybal when iz=50u
if length(ybal) eq 0
  echo "unit: Z never carries 50 uA"
  quit 1
end
alter @vy[dc] = ybal
* 1 MHz steps from 1 MHz: index 199 is 200 MHz and 799 is 800 MHz
ac lin 800 1meg 800meg
let ix = i(vx)
let iz = -i(vz)
let rx0_ohm = 1/mag(ix[0])
let gm_ms = 1e3*mag(iz[0])
let yz = iz/iz[0]
let yz_phase_200_deg = 180/pi*cph(yz)[199]
let yz_phase_800_deg = 180/pi*cph(yz)[799]
let zx = iz/ix
let zx_gain_200 = mag(zx[199])
let zx_gain_800 = mag(zx[799])
let zx_phase_800_deg = 180/pi*cph(zx)[799]
print rx0_ohm gm_ms yz_phase_200_deg yz_phase_800_deg zx_gain_200 zx_gain_800 zx_phase_800_deg
.endc
.end
