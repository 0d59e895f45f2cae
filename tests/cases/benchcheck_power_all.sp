Power on resistors in place of the filter at setting 3, expect power_mw = 13.076
* 3.3 V into 1 kohm, 50 uA and 10 uA into 10 kohm each, and each 1.2 V enable into 1 kohm plus 1 kohm.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rvdd vdd 0 1k
riptat iptat 0 10k
riq iq 0 10k
rpin0 en0 0 1k
rpin1 en1 0 1k
rpin2 en2 0 1k
rin rfin 0 50
rout rfout 0 50
.ends
.param acode=3 vdd=3.3 vdd_dig=1.2
