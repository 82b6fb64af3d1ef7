# CPU time of the whole-circuit benches

## 1. Failure

The plan sets 10 CPU seconds per whole-circuit master period at tt. The first circuit took 45 to 53 s on an idle core and about 90 s with eight runs sharing the cores, so the ten-frame burst (41 periods) and the 20-period tone did not fit CI.

## 2. Measurements

bench/cpu_whole.sp runs the whole circuit on the settled tone preset for four master periods and prints ngspice's rusage. Every run below was made with `signoff sim signoff/hunvox.toml cpu_whole --corner tt` (the solver trials from copies of its assembled deck with one .options line added) while three to six other ngspice runs shared the eight cores, so the CPU seconds are higher than on an idle core.

| Deck | Solver | Operating point | Transient CPU s per period | Newton iterations per period | Accepted / rejected points per period | End |
|---|---|---|---|---|---|---|
| first clk_gen and slot_drv, sequencer co-simulated | gear, reltol 1e-4, xtrtol 7 | transient fallback, 233 s | 112 | 7,750 | 1,507 / 641 | runs through |
| new clk_gen, first slot_drv, co-simulated | gear, reltol 1e-4, xtrtol 7 | dynamic gmin, 102 s | 107 | 6,574 | 1,346 / 506 | runs through |
| as above | chgtol 1e-12 | dynamic gmin | | | | timestep too small at 60.005 us (boundary, p2 falling) |
| as above | chgtol 1e-12, reltol 5e-4 | dynamic gmin | | | | timestep too small at 36.229 us (p1 rising) |

The new clk_gen, whose taps d4 to d9 fall together at mid-period, took 15% of the Newton iterations out. Both looser settings stopped at a clock edge within two periods with 'timestep too small' (step 1.25e-19 s, cause unrecorded), so neither is kept, and the benches run at gear with reltol 1e-4.

## 3. Where the time goes

With the present settings a period at tt costs 115 CPU s (6,696 Newton iterations, 1,344 accepted and 512 rejected points), measured over four periods by `signoff sim bench/long.toml cpu_whole --corner tt` with five to seven other runs on the eight cores. The operating point took a further 180 s. Load time is 84% of the transient time, at about 14 ms an iteration for 1,261 PSP transistors and 726 MIM units. The time points gather at the clock edges: over one period about 810 of them fall in the 250 ns after clk rises and 365 in the 250 ns after it falls, and each clk_gen tap that switches costs 50 to 100 points as its slow ramp crosses the next inverter and the phase drivers follow.

## 4. Attempts on the solver

Each attempt below ran a copy of the assembled cpu_whole deck for 37 us or 97 us (one and a half or four periods) at tt, with one setting changed. Outputs were compared at the end of each p1 and p2 against the present settings.

| Setting | Reached | Transient iterations | Finding |
|---|---|---|---|
| present (gear, reltol 1e-4, Sparse) | 97 us | 28,569 | reference |
| bridge delays 50 ps in place of 1 ps, total bus delay kept at 0.12 ns | 97 us | 28,575 | outputs within 1 uV of the reference, no saving |
| as above, no event monitor | 97 us | 28,437 | no saving |
| chgtol 1e-12, reltol 5e-4 | 37 us | 4,166 | 3.4 times fewer iterations, but steps jump across edges (p2 rose by 1.17 V in one 7 ns step); stopped at 48.05 us in a 97 us run |
| as above, with abstol 1e-10 or vntol 1e-5 | 24.07 us | 7,180 | stopped at the mid-period edge |
| as above, bridge delays 50 ps, no monitor | 36.22 us | 8,908 | stopped where clk_gen's ramp9 crosses its inverter and p1 and p1e start to rise |
| as above, itl4 10 in place of 100 | 36.22 us | 8,908 | identical, so no stop is an iteration limit |
| as above, cshunt 1e-17 or 1e-15 | 48.06 us | 11,968 | stopped at the next mid-period edge |
| as above, gmin 1e-10 | 97 us | 11,606 | ran through, 2,900 iterations a period |
| gmin 1e-10 with the present tolerances | 24.02 us | 14,076 | stopped |
| chgtol 1e-12, reltol 5e-4, gmin 1e-11 | 72.04 us | 18,246 | stopped |
| rshunt 1e11 | 12.07 us | 3,950 | stopped |
| reltol 5e-4 alone | 96.00 us | 51,294 | stopped, and dearer than the reference |
| initial condition on the five CMFB control nodes (0.377 V) | 97 us | 28,382 | outputs within 0.025 mV, no saving, and an operating point that needed source stepping |
| trtol 1 (`set xtrtol=1`) | 97 us | 42,574 | outputs within 0.002 mV, 1.42 times the CPU, and the rectifier latch changed only under strobe |
| trtol 1, reltol 5e-4 | 97 us | 29,412 | outputs within 0.008 mV, but the latch changed with strobe low at 24.02 us |
| trtol 1, chgtol 1e-12, reltol 5e-4 | 97 us | 20,176 | ran through at 0.7 times the CPU, but the rectified output was 0.91 mV off and the latch changed with strobe low eleven times |

Every stop has the same form: the last accepted point is sane, the next step lands inside a cascade of edges, and every retry down to 1.25e-19 s fails, naming vinp or no node. vinp is among the first nodes of the matrix and has no reason to fail at a small step, so the failed solutions are likely not a number (NaN) rather than slow to converge. The stop moves with every setting, so none of them cures it, and the rectifier latch changes state with strobe low at the same edges in several of these runs.

The tone bench at tt with the present settings (bridge delays of 50 ps) ran all 21 periods without a stop, at 128 CPU s a period (149,307 iterations, 2,679 s), but its run check failed: the rectifier latch changed with strobe low at 144.02 us, at a mid-period edge. The rectifier's own note shows such changes to be the solver's, so the whole-circuit decks now run with trtol 1, which held the latch in every run above at 1.42 times the CPU.

With trtol 1 the whole-circuit benches of the schematic ran to their end at tt with their run checks passed: power over 8 periods at 215 CPU s a period (118.26 uW), and tone over 21 periods at 253 CPU s a period (10,536 Newton iterations a period, 44.355 dB), each with eight to ten other runs sharing the cores (`signoff sim signoff/hunvox.toml power --corner tt`, and tone likewise).

## 5. Still open

A whole period costs about eleven times the budget with the cores shared, and about sixteen times with trtol 1. No looser setting runs every bench to its end with the latch held. Faster clk_gen taps do not save time points (section 6), and even a clk_gen made of sources leaves a period at thirteen times the budget. A deck that finds where the failed solution first goes wrong is still to be made.

## 6. Bound of the clock generator

What any clk_gen could save was bounded with an analysis copy of the assembled cpu_whole deck in which clk_gen was replaced by timed sources through its drivers' output resistance (92 ohm for the inv_16 phases, 183 ohm for rs and rsb, 366 ohm for the others), with steps of 27 ns and edges of 1.5 ns (phases, rs) or 0.83 ns at tt. Every run covered four periods at tt with trtol 1 and Sparse on the extraction of biquad 1, one thread each, with load averages of 12 to 16 on the eight cores unless noted. The counts per period are listed in the following table.

| Deck | Transient CPU s | Newton iterations | Accepted / rejected points |
|---|---|---|---|
| cpu_whole as drawn (`signoff sim bench/long.toml cpu_whole --corner tt -j 1`, then `tclsh scripts/cpu.tcl`) | 205.8 | 10,171 | 2,378 / 929 |
| clk_gen from sources | 129.9 | 6,186 | 1,710 / 387 |
| tap 3 reset by d2, no 0.3/4 um PMOS on taps 4 to 9 (clk_gen note, section 4) | 225.9 | 9,990 | 2,337 / 902 |
| clk_gen from sources, slot_drv from smooth behavioural gates through 366 ohm (load averages 5 to 7) | 105.3 | 5,790 | 1,722 / 333 |

Every copy passed the deck's run check, and its rect_1 to rect_3 agreed with the deck as drawn within 9.3 uV. A clk_gen that cost nothing would therefore take 37% of the CPU and 39% of the iterations out, and a period would still cost 130 s. With the slot drivers taken out as well, 5,790 iterations a period remain, so the analog blocks set most of the time points once the timing section is ideal. The cost lies in the number of transistor edges at distinct times, not in the speed of the taps, and the best change tried on the circuit saved 1.8% of the iterations. Its CPU seconds came out higher than the reference's because the shared load varied by more than that, so the iteration counts are the figure to compare. clk_gen is left as drawn.

