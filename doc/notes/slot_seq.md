# slot_seq

## 1. Design

slot_seq selects the slot served in each master period. A one-hot ring of four flip-flops drives the slot bus and advances on every rising seq_clk, so slot k = n mod 4 is served in period n. Four further flip-flops hold clear and the tag of the sample on the rectifier output. Every flip-flop has an asynchronous reset from rst_n. The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| seq_clk | in | advance edge, one boundary step after we falls |
| rst_n | in | asynchronous reset, low active |
| slot[3:0] | out | one-hot slot bus to the four slot_drv |
| clear | out | high from reset to the next rising seq_clk, zeroes every B and D |
| out_slot[1:0] | out | slot of the sample on rectp and rectn |
| out_valid | out | high while rectp and rectn carry a sample |

## 2. Reset and the first periods

While rst_n is low, slot is 4'b0001, clear is high, out_slot is 0 and out_valid is low. The first rising seq_clk after rst_n rises releases clear and moves the bus to slot 1. out_slot and out_valid are registered from the bus and from clear at each edge, so they lag the bus by one period and out_valid stays low through the first period after reset, when the rectifier holds no sample. The next table shows the sequence.

| Period after release | slot | clear | out_slot | out_valid |
|---|---|---|---|---|
| 0 (reset) | 0001 | 1 | 0 | 0 |
| 1 | 0010 | 0 | 0 | 0 |
| 2 | 0100 | 0 | 1 | 1 |
| 3 | 1000 | 0 | 2 | 1 |
| 4 | 0001 | 0 | 3 | 1 |

rst_n must be released away from a rising seq_clk. No synchroniser is fitted because rst_n comes from the system and the master period is 23.99 us long.

## 3. Synthesis

flow/synth.tcl maps the RTL to sg13g2 standard cells with Yosys (read_slang, synth, dfflibmap and abc on the typical Liberty) and writes build/netlist/slot_seq.spice as one subcircuit. Its ports are seq_clk rst_n slot_0 slot_1 slot_2 slot_3 clear out_slot_0 out_slot_1 out_valid vdd vss. The mapped design holds 15 cells, eight of them sg13g2_dfrbpq_1.

## 4. Verification

Both testbenches run in Icarus. The results below come from `make -f Makefile -f rtl/logic.mk logic` and `make -f Makefile -f rtl/logic.mk logic-reset`.

| Bench | Stimulus | Figure | Result |
|---|---|---|---|
| rtl/slot_seq_tb.sv, around the real-number model | 400 periods, seeded resets at random points of a period, each served slot updated in the model (model/hunvox_model.sv with the test parameters of tests/cases/slot_seq_params.txt) and each rectified sample checked against its out_slot and out_valid tags | failures | 0 of 475 checks and 294 tagged samples |
| rtl/slot_seq_reset_tb.sv | reset with the clock stopped, with it running, and again mid-period | unknown_outputs | 0 of 1130 samples |

The planted fault tests/faults/slot_seq_valid_after_reset.patch sets out_valid on every edge. The logic bench then reports 76 failures, two for each of the 38 resets (the sequence check and the check that out_valid stays low while no sample is held).
