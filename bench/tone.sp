* tone: channel 12 over the other slots on a settled 1365 Hz tone
* ----------------------------------------------------------------------------
* tone.sp    Whole-circuit selectivity on a preset tone
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/tone.ic

.save v(rectp) v(rectn)
.tran 0.1u {13*period}

.control
run
let rect = v(rectp) - v(rectn)
wrdata tone.txt rect
.endc
.end
