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
set xtrtol=7
run
.include checks.inc
meas tran rect_end find ota_e at=95u
.endc
.end
