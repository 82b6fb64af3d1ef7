* ----------------------------------------------------------------------------
* frontend.inc    Whole front end with its bench sources
* ----------------------------------------------------------------------------

.include ../spice/slot_arrays.spice
.include ../spice/biquad.spice
.include ../spice/sign_stage.spice
.include ../spice/hunvox.spice
.include ../build/netlist/slot_seq.spice
.include sources.inc

Xdut vdd 0 clk rst_n vinp vinn rectp rectn out_slot_0 out_slot_1 out_valid hunvox

* next stage: the low-pass section's sampling capacitors and logic inputs
XCrp rectp 0 cap_cmim w=25.77u l=25.77u
XCrn rectn 0 cap_cmim w=25.77u l=25.77u
XCs0 out_slot_0 0 cparasitic C=10f
XCs1 out_slot_1 0 cparasitic C=10f
XCv  out_valid  0 cparasitic C=10f
