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

## 3. Still open

A whole period costs about ten times the budget. The stops under chgtol 1e-12 come at clock edges with a step far below any device time constant, which points at a breakpoint set by an event bridge just after the present time rather than at a circuit node; that is the next thing to try, with longer bridge delays, before the looser settings are tried again.
