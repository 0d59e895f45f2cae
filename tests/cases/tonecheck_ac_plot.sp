Tone bins taken with an AC plot current, fails with "tone: no v(rfout) and v(src) in a transient plot"
vsrc src 0 dc 0 ac 1 sin(0 6.325m 300meg)
rout src rfout 1k
rload rfout 0 1k

.control
ac lin 3 100meg 300meg
set peak_f0 = 300e6
set peak_gain = 0.5
set tone_from = 0
set tone_periods = 20
source $ROOT/benches/tone.ngs
print rejection_db
.endc

.end
