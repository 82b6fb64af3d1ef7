* tone: channel 12 over the other slots on a settled 1365 Hz tone
* ----------------------------------------------------------------------------
* tone.sp    Whole-circuit selectivity on a preset tone
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/tone.ic
.include saves.inc

* frames 1 to 4 and the output period of their last sample
.tran 0.1u {21*period + 1u}

.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
let rect = v(rectp) - v(rectn)
wrdata tone.txt rect
.endc
.end
