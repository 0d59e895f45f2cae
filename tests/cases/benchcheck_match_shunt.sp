Match on 50 ohm with 1 pF across the pin, expect return_loss_db = 16.18
* The worst point is the band's top, 1 GHz.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
cin rfin 0 1p
riptat iptat 0 10k
riq iq 0 10k
rout rfout 0 50
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
