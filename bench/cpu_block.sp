* cpu_block: solver cost of the biquad 1 block deck over a few master periods
* ----------------------------------------------------------------------------
* cpu_block.sp    Block-deck CPU time per master period
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/ringdown.ic

* the ring-down's start, so that the OTAs move as in a row bench
.param periods=8 level=0.5

.save v(b1p) v(b1n)
.tran 0.5u {periods*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
run
rusage all
quit 0
.endc
.end
