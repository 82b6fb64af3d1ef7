* ----------------------------------------------------------------------------
* checks.inc    Control commands that record a whole-circuit run
* ----------------------------------------------------------------------------

* solver cost, state of every B and D after period 0, OTA excursions and
* the sequencer and latch events, all read by scripts/post.tcl
rusage all
.include ../build/preset/whole/start.meas
let ota_a = v(xdut.xbq1.dop) - v(xdut.xbq1.don)
meas tran ota_a_hi max ota_a
meas tran ota_a_lo min ota_a
let ota_b = v(xdut.b1p) - v(xdut.b1n)
meas tran ota_b_hi max ota_b
meas tran ota_b_lo min ota_b
let ota_c = v(xdut.xbq2.dop) - v(xdut.xbq2.don)
meas tran ota_c_hi max ota_c
meas tran ota_c_lo min ota_c
let ota_d = v(xdut.b2p) - v(xdut.b2n)
meas tran ota_d_hi max ota_d
meas tran ota_d_lo min ota_d
let ota_e = v(rectp) - v(rectn)
meas tran ota_e_hi max ota_e
meas tran ota_e_lo min ota_e
eprvcd mon_seq_clk mon_rst_n mon_slot_0 mon_slot_1 mon_slot_2 mon_slot_3 mon_clear mon_strobe mon_q mon_qb > events.vcd
