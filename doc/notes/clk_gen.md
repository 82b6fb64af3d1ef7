# clk_gen

## 1. Design

clk_gen derives every phase of the master period from delayed copies of clk. A buffered copy d0 feeds a line of nine equal taps d1 to d9. Each tap is a long-channel inverter (PMOS 0.3/4 um, NMOS 0.3/13 um) that charges a 0.15 pF cap_cmim, followed by an sg13g2_inv_1 that restores the edge. The rising edge of a tap is set by the weak NMOS and forms one step of the slot boundary. The falling edge is set by the PMOS and forms one step of the mid-period. The boundary step is 32 ns at ff_hot and 41 ns at ss_cold.

Each output is decoded from two taps by one standard cell and driven by an inverter, and its complement comes from a second inverter chain one small stage later. The decode is listed in the following table.

| Output | Logic | Boundary (clk rises) | Mid-period (clk falls) |
|---|---|---|---|
| p2e | NOR(d0, d2) | falls at d0 | rises at d2 |
| p2 | NOR(d1, d2) | falls at d1 | rises at d2 |
| strobe | d2 AND NOT d8 | high from d2 to d8 | low |
| wee | NOT(d3 AND NOT d8) | low from d3 to d8 | high |
| we | NOT(d4 AND NOT d8) | low from d4 to d8 | high |
| rs | d5 AND NOT d7 | high from d5 to d7 | low |
| seq_clk | d6 | rises at d6 | falls at d6 |
| p1e | d0 AND d9 | rises at d9 | falls at d0 |
| p1 | d1 AND d9 | rises at d9 | falls at d1 |

A window of the form da AND NOT db with a < b can only open on the rising edge of clk, because on the falling edge da falls first. The start-up state with clk low is the mid-period state, so the cell needs no reset.

## 2. Drive

The drivers are sized for the loads in the following table.

| Outputs | Load | Driver |
|---|---|---|
| p1 p1b p1e p1eb p2 p2b p2e p2eb | 3 pF of switch gates each | inv_16 |
| rs rsb | 0.3 pF, reset switches of four OTAs | inv_8 |
| we web wee weeb | four slot_drv inputs | inv_4 |
| strobe | 0.1 pF, StrongARM | inv_4 |
| seq_clk | slot_seq clock pins | inv_4 |

## 3. Results

bench/clocks.sp runs clk_gen with slot_seq, four slot_drv with 0.5 pF on every output and the phase loads above, from a clk source of 1 kohm with 3 ns edges. A fifth slot_drv with we held high follows slot_1 and gives the delay from seq_clk to s_we. The boundary is measured one period after rst_n is released. The results are listed in the following table (signoff sim with --corner tt, ss_cold and ff_hot).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_p2e_p2_ns | 33.6 | 41.7 | 32.2 |
| gap_p2_strobe_ns | 34.0 | 41.5 | 33.2 |
| gap_strobe_wee_ns | 34.1 | 41.7 | 33.2 |
| gap_wee_we_ns | 34.3 | 42.0 | 33.4 |
| gap_we_rs_ns | 34.9 | 43.1 | 33.8 |
| gap_rs_seq_ns | 33.7 | 41.1 | 32.9 |
| gap_seq_rs_ns | 34.4 | 42.1 | 33.5 |
| gap_rs_we_ns | 34.3 | 42.2 | 33.4 |
| gap_we_p1_ns | 34.0 | 40.9 | 33.3 |
| gap_mid_p1e_p1_ns | 48.6 | 66.7 | 40.3 |
| gap_mid_p1_p2_ns | 48.9 | 66.2 | 41.3 |
| gap_min_ns | 33.6 | 40.9 | 32.2 |
| strobe_high_ns | 206 | 252 | 200 |
| boundary_ns (p2e falls to p1 rises) | 307 | 376 | 299 |
| seq_delay_ns (seq_clk to s_we) | 0.86 | 1.43 | 0.58 |
| gap_over_delay | 39 | 29 | 55 |
| p1_rise_ns (10 to 90%) | 1.20 | 1.87 | 0.85 |
| power_uw (one period, with slot_seq and slot_drv) | 2.3 | 1.9 | 5.8 |

Every step is 20 ns or more and at least three times seq_delay_ns at every corner.
