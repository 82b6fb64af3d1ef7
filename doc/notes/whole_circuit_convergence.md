# Whole-circuit operating point and transient

## 1. Failure

The first whole-circuit deck (power at tt) spent more than 12 CPU minutes in source stepping and found no operating point. After that was mended, the transient stopped with 'timestep too small' within the first two master periods, at a clock edge, naming a different node each time (vdd, clk, vinp, rst_n, a clk_gen delay node) or reporting a singular matrix at an OTA tail.

## 2. Causes

Most capacitor plates of the slot arrays float between open switches at time 0, and the control node of every cmfb_sc has no DC path, so the operating point has no unique solution. Sparse 1.3 stalled on it. Bisecting the deck showed that the timing section and the rectifier converged alone, and that the biquads did not.

The transient stops were traced by running the same one-period deck under 20 option sets (records in the run folder of this work, not committed). Gear integration stopped at edges whatever its order and tolerance, and so did trapezoidal integration with the default ten iterations a step. Every resistance between an ideal bench source and a node that only gates see made it worse: the 0.5 ohm supply, and rst_n through 100 ohm or 500 ohm (the same stop as in the clocks bench at ss_cold).

## 3. Fix

Every whole-circuit bench includes a preset file (scripts/stimulus.tcl) that gives .ic values to every B and D plate (their preset state), to every U, A, J and F plate (its reset level) and to the sequencer's slave latches. bench/frontend.inc selects KLU, trapezoidal integration, reltol 1e-3 and itl4 100, holds rst_n released straight from its source and takes the supply with no series resistance. The clock keeps 500 ohm and the input 1 kohm. With these the deck of five master periods ran through at tt.

Open point: the cmfb_sc control nodes are left to the operating point, which puts them near 0.2 V against about 0.32 V in operation, so the common mode takes the first master periods to settle. An .ic at an estimate of that level made the transient stop again, and was dropped.
