* ----------------------------------------------------------------------------
* sources.inc    Supply, clock, reset and input of the front-end benches
* ----------------------------------------------------------------------------

* Sparse finds the operating point of the whole circuit with the present
* bias_gen, where KLU's gmin and source stepping end in NaN at every node.
* Second-order gear with up to 100 iterations a step and a 1 Tohm shunt on
* every node gets through more slot boundaries than the defaults did, but
* the transient still stops at some clock edges with timestep too small.
* The settle and memory presets need up to 500 iterations a gmin step for
* their operating point at tt.
.options sparse method=gear maxord=2 itl1=500 itl4=100 rshunt=1e12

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
XCclk clk 0 cap_cmim w=18u l=18u
Vrst rst_n 0 {vdd}

* differential tone about vdd/2 from the anti-alias filter's 1 kohm and 10 pF
Binp inp_source 0 V = {vdd/2} + {tone_volts/2}*sin(6.283185307179586*{tone_hz}*time)*(time < {tone_stop} ? 1 : 0) + {dc_volts/2}*(time > {dc_at} ? 1 : 0)
Binn inn_source 0 V = {vdd/2} - {tone_volts/2}*sin(6.283185307179586*{tone_hz}*time)*(time < {tone_stop} ? 1 : 0) - {dc_volts/2}*(time > {dc_at} ? 1 : 0)
Rinp inp_source vinp 1k
Rinn inn_source vinn 1k
XCinp vinp 0 cap_cmim w=80u l=80u
XCinn vinn 0 cap_cmim w=80u l=80u
