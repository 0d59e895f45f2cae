* stress fixture: supply ramp on a leaf with one npn13G2 and one sg13_lv_nmos
.include stress_top.sp
.lib cornerMOSlv.lib mos_tt
VC c 0 PULSE(0 {0.36 * vdd} 0 100n 100n 1 2)
VB bias 0 PULSE(0 0.9 0 100n 100n 1 2)
VD d 0 PULSE(0 0.9 0 100n 100n 1 2)
VG g 0 PULSE(0 0.8 0 100n 100n 1 2)
xdut c bias d g 0 stress_top
.option method=gear reltol=1e-4
.tran 1n 300n
.end
