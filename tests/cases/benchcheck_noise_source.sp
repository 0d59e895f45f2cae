Noise on a 50-ohm input and a noiseless band-pass gain, expect vin_nv = 1.287 at 27 C
* The source and input resistors in parallel give sqrt(4kT x 25 ohm) at the pin, over a gain of
* 1/2 from the EMF. The output buffer is ideal, so the load adds nothing.
.subckt polagil rfin rfout iptat iq en0 en1 en2 vdd vss
rin rfin 0 50
riptat iptat 0 10k noisy=0
riq iq 0 10k noisy=0
edrive drive 0 rfin 0 10
rfeed drive tank 1k noisy=0
ltank tank 0 106.1n
ctank tank 0 2.652p
eout rfout 0 tank 0 1
.ends
.param acode=0 vdd=3.3 vdd_dig=1.2
