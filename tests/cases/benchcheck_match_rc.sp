Match measure on a known load at the pin, expect return_loss_db = 16.18 (50 ohm with 1 pF, worst at 1 GHz)
vsrc src 0 dc 0 ac 1
rsrc src rfin_ac 50
cin rfin_ac rfin_sense 1n
vpin rfin_sense rfin 0
rdut rfin 0 50
cdut rfin 0 1p

.control
ac lin 851 150meg 1g
let impedance = v(rfin)/i(vpin)
let reflection = (impedance - 50)/(impedance + 50)
let return_loss_db = vecmin(-db(reflection))
print return_loss_db
.endc

.end
