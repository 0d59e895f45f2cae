Polagil input match: worst return loss at the RFIN pin from 150 MHz to 1 GHz
.include spice/polagil.sp
.include benches/fixture.sp
.param acode=0

vsrc src 0 dc 0 ac 1

.options reltol=1e-4 method=gear
.save v(src) v(rfin_ac) v(rfin)

.control
* The pin current is the source resistor's, which is in series with it.
ac lin 851 150meg 1g
let impedance = 50*v(rfin)/(v(src) - v(rfin_ac))
let reflection = (impedance - 50)/(impedance + 50)
let return_loss_db = vecmin(-db(reflection))
print return_loss_db
.endc

.end
