Tone bins taken twice from one transient, fails with "tone: no new transient plot since the last tone"
* A divider of 1/2 reads a tone gain error of 0 dB the first time.
vsrc src 0 dc 0 ac 1 sin(0 6.325m 300meg)
rout src rfout 1k
rload rfout 0 1k

.control
tran 27.78p 66.67n 0 27.78p
set peak_f0 = 300e6
set peak_gain = 0.5
set tone_from = 0
set tone_periods = 20
source $ROOT/benches/tone.ngs
print tone_gain_error_db
source $ROOT/benches/tone.ngs
print rejection_db
.endc

.end
