Polagil unit conveyor characterisation: R_X and the Z/X transfer
.include spice/polagil_core.sp

* rails as in the filter, from ideal sources in this bench only
vdd vdd 0 {vdd}
vcm vcm 0 {0.45*vdd}
vcmh vcmh 0 {0.62*vdd}
vcp vcp 0 {vdd - 2.53}
bibu 0 ibu i=50u*(273.15+temper)/300.15

* INT2-type unit: Y driven, X on VCM_HI, Z+ stage into a held node
vy y 0 dc {0.62*vdd - 0.03} ac 1
.csparam rail={0.62*vdd}
vx x vcmh 0
vz z zref 0
vzref zref 0 {0.45*vdd - 0.05}
xu y x zn zp ibu vdd 0 polagil_conv_int
xs zn zp z vcp vdd 0 polagil_conv_zpos

.control
* Y at zero X current
let ylo = rail - 0.4
let yhi = rail + 0.1
dc vy $&ylo $&yhi 1m
meas dc ybal when i(vx)=0
if length(ybal) eq 0
  echo "unit: no balance point"
  quit 1
end
alter @vy[dc] = ybal
ac lin 3 1meg 800meg
let ix = -i(vx)
let iz = i(vz)
let rx = 1/mag(ix)
let zx = -iz/ix
print rx[0]
let rx0_ohm = rx[0]
let zx_gain_200 = mag(zx[1])
let zx_gain_800 = mag(zx[2])
let zx_phase_200_deg = 180/pi*cph(zx)[1]
let zx_phase_800_deg = 180/pi*cph(zx)[2]
print rx0_ohm zx_gain_200 zx_phase_200_deg zx_gain_800 zx_phase_800_deg

.endc
.end
