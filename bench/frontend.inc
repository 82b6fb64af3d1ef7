* ----------------------------------------------------------------------------
* frontend.inc    Whole front end with its bench sources
* ----------------------------------------------------------------------------

.include ../spice/slot_arrays.spice
.include ../spice/biquad.spice
.include ../spice/sign_stage.spice
.include ../spice/hunvox.spice
.include ../build/netlist/slot_seq.spice

* KLU finds the operating point of the whole circuit where Sparse stalls.
* Gear stopped at slot boundaries (timestep too small, or a singular OTA
* tail), and trapezoidal integration with more iterations a step ran through.
.options klu method=trap reltol=1e-3 itl4=100

.param period=23.9923225e-6
.param tone_hz=1365 tone_volts=0.25 tone_stop=1 dc_volts=0 dc_at=1
.param step_at=1 step_volts=0

* Supply with an optional step. A 0.5 ohm package resistance stopped the
* transient at the first slot boundary (timestep too small at vdd).
Vdd vdd 0 PWL(0 {vdd} {step_at} {vdd} {step_at + 100n} {vdd + step_volts})

* Master clock, first rising edge half a period in. rst_n is held released
* straight from its source, because through 100 or 500 ohm the sequencer
* flip-flops' reset node stopped the transient (timestep too small).
Vclk clk_source 0 PULSE(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_source clk 500
Vrst rst_n 0 {vdd}

* differential tone about vdd/2 from the anti-alias filter
Binp inp_source 0 V = {vdd/2} + {tone_volts/2}*sin(6.283185307179586*{tone_hz}*time)*(time < {tone_stop} ? 1 : 0) + {dc_volts/2}*(time > {dc_at} ? 1 : 0)
Binn inn_source 0 V = {vdd/2} - {tone_volts/2}*sin(6.283185307179586*{tone_hz}*time)*(time < {tone_stop} ? 1 : 0) - {dc_volts/2}*(time > {dc_at} ? 1 : 0)
Rinp inp_source vinp 1k
Rinn inn_source vinn 1k

Xdut vdd 0 clk rst_n vinp vinn rectp rectn out_slot_0 out_slot_1 out_valid hunvox

* next stage: the low-pass section's sampling capacitors and logic inputs
XCrp rectp 0 cap_cmim w=25.77u l=25.77u
XCrn rectn 0 cap_cmim w=25.77u l=25.77u
XCs0 out_slot_0 0 cparasitic C=10f
XCs1 out_slot_1 0 cparasitic C=10f
XCv  out_valid  0 cparasitic C=10f
