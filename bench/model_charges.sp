Hunvox error charges of every slot
* ----------------------------------------------------------------------------
* model_charges.sp    Zero-input block run for the model
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/topology.ic
.include model_saves.inc

* every slot from zero, no input, three samples of each slot
.param periods=12.5

.tran 0.5u {periods*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
set num_threads=1
run
rusage all
.include model_plates.inc
quit 0
.endc
.end
