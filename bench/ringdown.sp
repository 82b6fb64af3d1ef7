* ringdown: channel 12's first biquad released from a preset state
* ----------------------------------------------------------------------------
* ringdown.sp    Resonance of channel 12 from a ring-down
* ----------------------------------------------------------------------------

.include biquad1.inc
.include ../build/preset/ringdown.ic

* ota b of channel 12 preset at 0.3 V, no input
.param tone_volts=0

.save v(b1p) v(b1n)
.tran 0.1u {100.5*period}

.control
run
let out = v(b1p) - v(b1n)
wrdata ringdown.txt out
.endc
.end
