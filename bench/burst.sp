* burst: channel 12 rectified samples against the difference equations
* ----------------------------------------------------------------------------
* burst.sp    Whole-circuit tone burst over ten frames
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/burst.ic
.include saves.inc

* the tone ends after five frames, so the ring-down is judged too
.param tone_stop={20.5*period}

.tran 0.1u {41*period}

.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
let rect = v(rectp) - v(rectn)
wrdata burst.txt rect
.endc
.end
