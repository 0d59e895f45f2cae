Polagil input match: worst return loss at the RFIN pin from 150 MHz to 1 GHz
.include spice/polagil.sp
.include build/opguess/polagil.inc
.param acode=0

* setting enables, thermometer code
.param en0={acode >= 1 ? vdd_dig : 0}
.param en1={acode >= 2 ? vdd_dig : 0}
.param en2={acode >= 3 ? vdd_dig : 0}
ven0 en0_drive 0 {en0}
ren0 en0_drive en0 1k
ven1 en1_drive 0 {en1}
ren1 en1_drive en1 1k
ven2 en2_drive 0 {en2}
ren2 en2_drive en2 1k

* supply and PTAT references
vdd vdd 0 {vdd}
biptat 0 iptat i=50u*(273.15+temper)/300.15
biq 0 iq i=10u*(273.15+temper)/300.15

* 50-ohm source, AC-coupled, with a sense source at the pin, and the 50-ohm load
vsrc src 0 dc 0 ac 1
rsrc src rfin_ac 50
cin rfin_ac rfin_sense 1n
vpin rfin_sense rfin 0
xdut rfin rfout iptat iq en0 en1 en2 vdd 0 polagil
cout rfout rfout_ac 1n
rload rfout_ac 0 50

* The operating point fails without this shunt (gmin and source stepping both stall).
* 1e12 ohm on every node draws picoamperes and adds no noise.
.options reltol=1e-4 method=gear rshunt=1e12
.save v(rfin) i(vpin)

.control
ac lin 851 150meg 1g
let impedance = v(rfin)/i(vpin)
let reflection = (impedance - 50)/(impedance + 50)
let return_loss_db = vecmin(-db(reflection))
print return_loss_db
.endc

.end
