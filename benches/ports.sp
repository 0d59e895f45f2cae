Polagil port blocks seen from the core: conv_in's output admittance at B, conv_out's input impedance
.include benches/block_fixture.sp
.param acode=0

* input conveyor with the filter's 50-ohm source, its Z held at VCM1 where INT1 holds B
* b_current_ua is the DC current that conv_in delivers into B.
vsrc src 0 dc 0
rsrc src rfin_ac 50
cin rfin_ac rfin 1n
xin rfin b vdd vref_in ib_in en0 en1 en2 vdd 0 polagil_conv_in
eb b_level 0 vcm1 0 1
vb b b_level dc 0 ac 1

* output conveyor with the filter's 50-ohm load, driven at its input by a test current
xout out rfout vref_out ib_out vdd 0 polagil_conv_out
cout rfout rfout_ac 1n
rload rfout_ac 0 50
iout 0 out dc 0 ac 0

.options reltol=1e-4 method=gear
.csparam setting={acode}

.control
* Both blocks are fitted as a resistor in parallel with a capacitor at f0 of the setting.
let f0 = (1 + setting)*200e6
let w0 = 2*pi*f0
op
let b_current_ua = 1e6*i(vb)
let out_level_v = v(out)
print b_current_ua out_level_v
ac lin 1 $&f0 $&f0
let admittance = -i(vb)
let b_r_kohm = 1e-3/real(admittance)
let b_c_ff = 1e15*imag(admittance)/w0
print b_r_kohm b_c_ff
alter @vb[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 $&f0 $&f0
let load = 1/v(out)
let out_r_ohm = 1/real(load)
let out_c_ff = 1e15*imag(load)/w0
print out_r_ohm out_c_ff
.endc

.end
