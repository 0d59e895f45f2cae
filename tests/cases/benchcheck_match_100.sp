Match on 100 ohm at the pin, expect return_loss_db = 9.54
* |S11| = 1/3 across the band.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 100
riptat iptat 0 10k
riq iq 0 10k
rout rfout 0 50
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
