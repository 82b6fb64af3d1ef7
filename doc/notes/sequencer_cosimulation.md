# Co-simulated sequencer

## 1. Design

Every whole-circuit bench and the clocks bench run slot_seq in Icarus through ngspice's d_cosim (simulation="ivlng"), from the gate netlist that Yosys writes with the same synthesis steps as flow/synth.tcl, on the kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v). scripts/cosim_netlist.tcl writes build/cosim/slot_seq.v and checks that it holds the same cells as build/netlist/slot_seq.spice, and `make cosim` compiles build/cosim/slot_seq_preset.vvp with `iverilog -gspecify`. bench/slot_seq_preset.inc defines a subcircuit slot_seq with the ports of the transistor one, so spice/hunvox.spice is unchanged.

The bridges are set to the cells' own timing, as listed in the following table.

| Part | Setting | Reason |
|---|---|---|
| adc_bridge on seq_clk and rst_n | threshold vdd/2, 1 ps delay | the default waits 1 ns |
| d_cosim | delay 0.12 ns, one input vector {seq_clk, rst_n} and one output vector | vector ports map onto the bridge lists MSB first |
| dac_bridge on the eight outputs | 0 to vdd, 0.15 ns edges | the bus then moves 0.20 ns after seq_clk, as the transistor flip-flops did |
| d_or on slot_3, out_slot_1, out_valid | held high to 10 ns by a PWL source | d_cosim holds its outputs low until the first time step, so the operating point would see no slot |

The bench-only wrapper rtl/slot_seq_preset.sv resets the sequencer and clocks it three times at time zero, which leaves slot 3 served with clear low, the state that the presets assume (the p2 half of period -1). The bench's own seq_clk and rst_n take over once they read low and high. Every deck sets `set xtrtol=7` before its run, because any XSPICE device makes ngspice force trtol to 1.

## 2. Failures met

| Failure | Cause | Fix |
|---|---|---|
| In a plain Icarus bench the bus stayed unknown after the wrapper's reset and clocks | the wrapper handed over to the bench's seq_clk and rst_n while they were still unknown, and an unknown reset or clock edge leaves the flip-flops unknown | the wrapper waits for a known seq_clk and rst_n before it hands over |
| A deck with a .control run and a netlist .meas ran its transient twice, and the second run stopped with 'This VVP simulation has already run and can not be reused' | in batch mode ngspice runs the netlist's analysis again for netlist .meas lines (shown on a five-line RC deck) | every whole-circuit measurement is a meas command in .control, and the clocks bench, which needs no xtrtol, has no .control block |
| A wrapper that handed over as soon as rst_n read either level let the operating point fail (singular matrix at bias_gen's vtop, then NaN at every node) | a low rst_n seen while ngspice solves the operating point resets the sequencer, which raises clear and empties every preset | the wrapper waits for seq_clk low and rst_n high |
| The memory bench could not run its four levels in one deck | Icarus runs once a process | the deck runs level 0.5, and scripts/post.tcl memory runs copies of the assembled deck at -0.5, 1 and -1 |

## 3. Run check

bench/frontend.inc bridges seq_clk, rst_n, the slot bus, clear, strobe and the rectifier latch (q, qb) into event nodes, and bench/checks.inc writes them with eprvcd. scripts/runcheck.tcl fails a run whose bus is not one-hot, changes more than 2 ns after a rising seq_clk, whose clear rises with rst_n high, whose q or qb changes with strobe low, or whose record is missing, garbled or shorter than the bench. scripts/preset.tcl fails a run in which any B or D is more than 1% of full scale (5 mV) off its preset at the second rising seq_clk, against the difference equations' next state for slot 0. Both run in every whole-circuit post.
