Polagil node loading: capacitance on B and L besides the drawn capacitors, at 200 MHz
.include spice/polagil_core.sp

* rails as in the filter, from ideal sources in this bench only
vdd vdd 0 {vdd}
vcm vcm 0 {0.45*vdd}
vcmh vcmh 0 {0.62*vdd}
vcp vcp 0 {vdd - 2.53}

* core with B and L held, for the loading of each node
bib1 0 ib1 i=50u*(273.15+temper)/300.15
bib2 0 ib2 i=50u*(273.15+temper)/300.15
bibf 0 ibf i=50u*(273.15+temper)/300.15
biqq 0 iqq i=10u*(273.15+temper)/300.15
vb b 0 dc {0.45*vdd - 0.05} ac {acb}
vl l 0 dc {0.62*vdd - 0.03} ac {acl}
.param acb=0 acl=0
xcore b l out vcm vcmh vcp ib1 ib2 ibf iqq 0 0 0 vdd 0 polagil_core
rout out vcm 150


.control
alterparam acb=1
reset
ac lin 1 200meg 200meg
let b_load_ff = 1e15*(imag(-i(vb))/(2*pi*200e6)) - 1000
print b_load_ff
alterparam acb=0
alterparam acl=1
reset
ac lin 1 200meg 200meg
let l_load_ff = 1e15*(imag(-i(vl))/(2*pi*200e6)) - 250
print l_load_ff
.endc
.end
