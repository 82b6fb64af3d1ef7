* cpu_whole: solver cost of the whole circuit over a few master periods
* ----------------------------------------------------------------------------
* cpu_whole.sp    Whole-circuit CPU time per master period
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/tone.ic

.param periods=4

.include saves.inc
.tran 0.1u {periods*period}

.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
meas tran rect_1 find ota_e at=47.48u
meas tran rect_2 find ota_e at=71.48u
meas tran rect_3 find ota_e at=95.47u
.endc
.end
