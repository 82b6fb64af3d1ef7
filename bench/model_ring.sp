Hunvox channel 12 ring-down for the model
* ----------------------------------------------------------------------------
* model_ring.sp    Channel 12 released from full scale, 100 periods
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/ringdown.ic
.include model_saves.inc

.param periods=100 level=0.5

.tran 0.5u {periods*period}

.control
set num_threads=1
run
rusage all
.include model_plates.inc
quit 0
.endc
.end
