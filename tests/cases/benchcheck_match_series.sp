Match on 50 ohm in series with 20 pF at the pin, expect return_loss_db = 6.58
* The worst point is the band's bottom, 150 MHz, where 20 pF is 53.05 ohm.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
cin rfin series 20p
rin series 0 50
riptat iptat 0 10k
riq iq 0 10k
rout rfout 0 50
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
