# clk_gen

## 1. Design

clk_gen derives every phase of the master period from delayed copies of clk. A buffered copy d0 feeds a line of nine taps d1 to d9. Each tap is a long-channel inverter (PMOS 0.3/4 um, NMOS 0.3/13 um) that charges a cap_cmim of 8.5 by 8.5 um, followed by an sg13g2_inv_1 that restores the edge. The rising edge of a tap is set by the weak NMOS and forms one step of the slot boundary, 26 ns at tt. At mid-period only d0, d1 and d2 need to fall in turn, so taps d4 to d9 are pulled up together by a 1/0.13 um PMOS as d2 falls, over their weak NMOS. This takes six rippling edges out of every period.

Each output is decoded from two or three taps by one standard cell and driven by inverters. Because the taps d3 to d9 fall together, every window that closes on one of them is also gated by d2, which falls first, so no window can glitch at mid-period. The decode is listed in the following table.

| Output | Logic | Boundary (clk rises) | Mid-period (clk falls) |
|---|---|---|---|
| p2e | NOR(d0, d2) | falls at d0 | rises at d2 |
| p2 | NOR(d1, d2) | falls at d1 | rises at d2 |
| strobe | d2 AND NOT d8 | high from d2 to d8 | low |
| wee | NAND(d2, d3, NOT d8) | low from d3 to d8 | high |
| we | NAND(d2, d4, NOT d8) | low from d4 to d8 | high |
| rs | d2 AND d5 AND NOT d7 | high from d5 to d7 | low |
| seq_clk | d6 | rises at d6 | falls with d4 to d9 |
| p1e | d0 AND d9 | rises at d9 | falls at d0 |
| p1 | d1 AND d9 | rises at d9 | falls at d1 |

The start-up state with clk low is the mid-period state, so the cell needs no reset.

## 2. Drive

The drivers are sized for the loads in the following table. The complements of p2 and p2e come straight from the NOR's inverter, one stage earlier than before.

| Outputs | Load | Driver |
|---|---|---|
| p1 p1b p1e p1eb p2 p2b p2e p2eb | 3 pF of switch gates each | inv_16 |
| rs rsb | 0.3 pF, reset switches of four OTAs | inv_8 |
| we web wee weeb | four slot_drv inputs | inv_4 |
| strobe | 0.1 pF, StrongARM | inv_4 |
| seq_clk | sequencer clock | inv_4 |

## 3. Results

bench/clocks.sp runs clk_gen with the co-simulated slot_seq, four slot_drv with 0.5 pF on every output and the phase loads above, from a clk source of 1 kohm with 3 ns edges. A fifth slot_drv with we held high follows slot_0 and gives the delay from seq_clk to s_we. The boundary is measured one period after the first. The results are listed in the following table (signoff sim signoff/hunvox.toml clocks with --corner tt, ss_cold and ff_hot).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_p2e_p2_ns | 26.7 | 33.1 | 25.7 |
| gap_p2_strobe_ns | 26.1 | 31.6 | 25.8 |
| gap_strobe_wee_ns | 26.9 | 33.1 | 26.2 |
| gap_wee_we_ns | 27.0 | 33.0 | 26.4 |
| gap_we_rs_ns | 27.4 | 33.6 | 26.7 |
| gap_rs_seq_ns | 26.3 | 31.9 | 25.9 |
| gap_seq_rs_ns | 27.2 | 33.2 | 26.5 |
| gap_rs_we_ns | 27.0 | 33.2 | 26.4 |
| gap_we_p1_ns | 26.6 | 31.8 | 26.2 |
| gap_mid_p1e_p1_ns | 38.7 | 52.7 | 32.4 |
| gap_mid_p1_p2_ns | 40.3 | 55.1 | 34.0 |
| gap_min_ns | 26.1 | 31.6 | 25.7 |
| rs_high_ns | 53.5 | 65.1 | 52.4 |
| strobe_high_ns | 162 | 198 | 158 |
| boundary_ns (p2e falls to p1 rises) | 241 | 294 | 236 |
| seq_delay_ns (seq_clk to s_we) | 0.85 | 1.28 | 0.65 |
| gap_over_delay | 30.6 | 24.6 | 39.8 |
| p1_rise_ns (10 to 90%) | 1.19 | 1.87 | 0.83 |
| power_uw (one period, with slot_drv) | 2.12 | 1.77 | 4.93 |

Every step is 20 ns or more and at least three times seq_delay_ns at every corner. The previous line of nine rippling taps on 10 um capacitors gave 32 to 42 ns steps.

## 4. Solver cost

clk_gen sets most of the time points of a whole-circuit period. The cpu_whole deck as drawn took 1.58 times the CPU and 1.64 times the Newton iterations of a copy in which clk_gen was replaced by timed sources through the drivers' output resistance (steps of 27 ns and the edges of section 3). The figures are in the note on the CPU time of the whole-circuit benches, section 6.

To find where that cost lies, a harness held clk_gen with four slot_drv (slot 0 served throughout) and the loads of bench/clocks.sp and ran two master periods at tt with the whole-circuit solver settings (gear, reltol 1e-4, trtol 1, Sparse, 0.1 us maximum step). Parts of clk_gen were replaced by sources in turn. The counts per period are listed in the following table.

| Deck | Newton iterations | Accepted points | Rejected points |
|---|---|---|---|
| clk_gen as drawn | 8,909 | 2,151 | 787 |
| taps d0 to d9 from sources with 0.3 ns edges, decode and drivers as drawn | 7,440 | 1,926 | 554 |
| every output from sources | 4,905 | 1,516 | 276 |
| clk_gen as drawn, no slot_drv | 7,670 | 1,858 | 701 |
| taps alone, no decode, drivers or loads | 3,674 | 936 | 313 |

Of the cost of clk_gen above the sources, 37% lies in the tap crossings and 63% in the decode gates and drivers that follow them. The points of an edge fall where transistors switch, at steps of 3 to 20 ps, and a stage costs about the same number of points whatever the speed of its edge. Only fewer edges at distinct times would save. The boundary order needs nine crossings and the mid-period two, so eleven slow crossings a period is the least that any delay line can have, against twelve here.

The changes in the following table were tried on the harness at tt. The first four ran with the slot drivers and loads, the others on the taps alone (3,674 iterations as drawn), each at the step of the present taps unless noted.

| Change | Newton iterations per period | Finding |
|---|---|---|
| each ramp pushed on through its crossing by a 4 um cap_cmim from a second inv_1 on its own output (ramp capacitor 7.5 um) | 9,192 | 3% dearer, with 10% more rejected points |
| p1b, p1eb, p2 and p2e driven from and2_2 or or2_2 beside their complements, so that both edges start together | 8,893 | no saving |
| tap 3 reset by d2 through a 1/0.13 um PMOS, so that d3 falls with d4 to d9 at mid-period | 8,802 | one crossing less, 1.2% saved |
| as above, with the 0.3/4 um PMOS of taps 4 to 9 left out | 8,867 | six devices less, boundary steps down to 24.5 ns at tt |
| inv_2 in place of the inv_1 after each ramp | 3,765 | 2.5% dearer |
| NMOS 0.15/13 um and PMOS 0.15/4 um on a 6 um capacitor | 3,565 | 3% saved on the taps, steps 27.8 and 37.0 ns |
| NMOS 0.6/13 um on a 12 um capacitor | 3,719 | 1% dearer |
| a 0.3/1 um inverter and an inv_1 between each ramp and its inv_1 | 5,113 | 39% dearer |

The last candidate with the slot drivers, which takes out one crossing and six devices, was also run in the whole circuit (note on CPU time of the whole-circuit benches, section 6) and saved 1.8% of the iterations there. No change saves enough to be worth a new design, so sections 1 and 2 stand as drawn.

