* psrr: differential output change after a 50 mV supply step
* ----------------------------------------------------------------------------
* psrr.sp    Supply rejection of biquad 1 from paired runs
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/psrr.ic

* Every slot starts from zero with no input. The supply steps at the start of
* period 1, and periods 1 to 20 are compared with a run without the step, so
* offsets still settling from the start cancel.
.param periods=21.5 step_at={1.5*period} step_volts=0.05

.save v(b1p) v(b1n) v(vdd)
.tran 0.5u {periods*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
run
let out = v(b1p) - v(b1n)
wrdata psrr_step.txt out vdd
alterparam step_volts=0
reset
run
let out = v(b1p) - v(b1n)
wrdata psrr_flat.txt out vdd
quit 0
.endc
.end
