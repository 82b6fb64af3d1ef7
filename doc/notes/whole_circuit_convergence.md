# Whole-circuit operating point and transient

## 1. Failure

The first whole-circuit deck (power at tt) spent more than 12 CPU minutes in source stepping and found no operating point. After that was mended, the transient stopped with 'timestep too small' within the first two master periods, at a clock edge, naming a different node each time (vdd, clk, vinp, rst_n, a clk_gen delay node, bias_gen's nrep) or reporting a singular matrix at an OTA tail. At ss_cold the operating point failed again, with gmin and source stepping both failing at bias_gen's divider node vtop.

## 2. Causes

Most capacitor plates of the slot arrays float between open switches at time 0, and the control node of every cmfb_sc has no DC path, so the operating point has no unique solution. Sparse 1.3 stalled on it. Bisecting the deck showed that the timing section and the rectifier converged alone, and that the biquads did not.

The transient stops were traced by running the same one-period deck under about 30 option sets (records in the run folders of this work, not committed). Trapezoidal integration rang on the phase nets (p2 alternated by 15 mV from step to step after its edge) and left the inner node of a NAND stack at 1.74 V. Gear of variable order stopped at edges whatever its tolerance. Every resistance between an ideal bench source and a node that only gates see made it worse: the 0.5 ohm supply, and rst_n through 100 ohm or 500 ohm (the same stop as in the clocks bench at ss_cold).

## 3. Fix

Every whole-circuit bench includes a preset file (scripts/stimulus.tcl) that gives .ic values to every B and D plate (their preset state), to every U, A, J and F plate (its reset level), to the sequencer's slave latches and to the rectifier's SR latch. bench/sources.inc selects KLU, second-order gear, up to 100 iterations a step and a 1 Tohm shunt on every node, gives bias_gen starting guesses by .nodeset, holds rst_n released straight from its source, takes the supply with no series resistance, and puts 10 pF on each input and 0.5 pF on clk. With these, power runs through at tt, settle at every corner, and tone, burst and memory run for several master periods.

## 4. Still open

The transient still stops at some edges: tone and burst at tt at 311.98 us (master period 13), memory at ss_cold at 48.4 us, the biquad 1 ring-down at tt at 84.3 us. The tone bench therefore ends at 13 master periods, which holds every sample that its figure needs. An .ic on the cmfb_sc control nodes at an estimate of their level made the transient stop sooner, and was dropped, so the common mode takes the first master periods to settle. The root cause is not found. The long-channel delay taps of clk_gen (NMOS 0.3/13 um) and the flip-flops of slot_seq are the nodes named most often.

## 5. Operating point with the co-simulated sequencer

With the sequencer co-simulated, the tone preset's operating point converged by dynamic gmin stepping at tt, but the settle and memory presets did not: dynamic and true gmin stepping and source stepping failed, and the transient operating point ended in a singular matrix at bias_gen's vtop and NaN at every node. bench/nodeset.inc now gives every node of the front end a starting guess from the tone preset's solution at tt, scaled with vdd (scripts/nodeset.tcl, written from the cpu_whole run). With it the settle preset's operating point converged by dynamic gmin stepping at tt (a copy of the settle deck cut to 0.3 us). The guesses name nodes of the present netlists, and a guess on a node that no longer exists stops ngspice with a .nodeset syntax error, so they are written again after a change of a block.

## After the bias and OTA redesign

With the weak-inversion bias_gen and the loaded ota_fc, the tone preset's operating point failed under KLU. Dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point stopped with a singular matrix at bias_gen's node rs7 and NaN at every node. The same happened with the starting guesses of bench/nodeset.inc, with guesses from a converged run of the new bias, with noopiter, with more source steps and with spice3 gmin stepping. Sparse found the operating point by dynamic gmin stepping (a copy of the tone deck cut to 0.3 us, `signoff sim` at tt), so bench/sources.inc selects Sparse, and bench/nodeset.inc was written again from that run by scripts/nodeset.tcl.

With biquad 1's extraction in the whole circuit, the same deck on Sparse failed again in every method and ended in NaN at every node after 8.5 CPU minutes. The whole-circuit benches therefore simulate biquad 1's schematic, and signoff/biquad1.toml simulates its extraction on the block deck. The cause is not found yet.

## Operating point under KLU, bisected

KLU's operating point of the whole circuit fails in every method (NaN at every node) in four copies of the tone deck cut to an operating point: as it stands, with the slot bus and clear from DC sources in place of the co-simulated sequencer, with no starting guesses, and with the bias resistors as plain resistors. The last names a singular matrix at the gate node of an OTA transistor in the sign stage instead of bias_gen's rs7. Neither the event bridges nor the resistor model is the cause, and the block deck, which holds bias_gen and biquad 1, finds its operating point under KLU. The whole-circuit benches stay on Sparse. The transient stops are described with their attempts in doc/notes/bench_cpu_time.md.
