* ----------------------------------------------------------------------------
* slot_seq_preset.inc    Co-simulated slot sequencer, started in slot 3
* ----------------------------------------------------------------------------

* Stands in for the standard-cell slot_seq in the preset benches. The gate
* netlist runs in Icarus (build/cosim/slot_seq_preset.vvp), which resets and
* clocks it to slot 3 with clear low at time zero.

.subckt slot_seq seq_clk rst_n slot_0 slot_1 slot_2 slot_3 clear
+ out_slot_0 out_slot_1 out_valid vdd vss

Actl [seq_clk rst_n] [d_seq_clk d_rst_n] seq_in
Aseq [d_seq_clk d_rst_n]
+    [q_slot_3 d_slot_2 d_slot_1 d_slot_0 d_clear q_out_slot_1 d_out_slot_0 q_out_valid]
+    seq_logic

* d_cosim holds its outputs low until the first time step, so the bits that
* are high in slot 3 are held high through the operating point and 10 ns
Vhold hold 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Ahold [hold] [d_hold] seq_in
Aor3 [q_slot_3 d_hold]     d_slot_3     seq_or
Aor1 [q_out_slot_1 d_hold] d_out_slot_1 seq_or
Aorv [q_out_valid d_hold]  d_out_valid  seq_or

Abus [d_slot_0 d_slot_1 d_slot_2 d_slot_3 d_clear d_out_slot_0 d_out_slot_1 d_out_valid]
+    [slot_0 slot_1 slot_2 slot_3 clear out_slot_0 out_slot_1 out_valid] seq_out

* edges and delay of the sg13g2 flip-flops (bus 0.20 ns after seq_clk)
.model seq_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_logic d_cosim(simulation="ivlng" delay=0.12n
+                        sim_args=["$ROOT/build/cosim/slot_seq_preset.vvp"])
.model seq_or    d_or(rise_delay=1p fall_delay=1p)
.model seq_out   dac_bridge(out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n)
.ends slot_seq
