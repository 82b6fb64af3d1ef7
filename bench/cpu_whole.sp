* cpu_whole: solver cost of the whole circuit over a few master periods
* ----------------------------------------------------------------------------
* cpu_whole.sp    Whole-circuit CPU time per master period
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/tone.ic

.param periods=4

.save v(rectp) v(rectn) v(xdut.b2p) v(xdut.b2n)
.tran 0.1u {periods*period}

.control
set xtrtol=7
run
rusage all
meas tran rect_end find v(rectp,rectn) at=95u
meas tran ota_d_end find v(xdut.b2p,xdut.b2n) at=95u
eprvcd mon_seq_clk mon_rst_n mon_slot_0 mon_slot_1 mon_slot_2 mon_slot_3 mon_clear mon_strobe mon_q mon_qb > events.vcd
.endc
.end
