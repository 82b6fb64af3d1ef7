* psrr: differential output change after a 50 mV supply step
* ----------------------------------------------------------------------------
* psrr.sp    Supply rejection of biquad 1
* ----------------------------------------------------------------------------

.include biquad1.inc
.include ../build/preset/psrr.ic

* every slot from zero, no input, the supply steps up after two frames
.param tone_volts=0 step_at={8.5*period} step_volts=0.05

.save v(b1p) v(b1n)
.tran 0.1u {29.5*period}

.control
run
let out = v(b1p) - v(b1n)
wrdata psrr.txt out
.endc
.end
