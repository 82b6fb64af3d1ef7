# Run time of the clocks bench

## 1. Failure

The first clocks bench ran four master periods (75.5 us) with a print step of 1 ns and no maximum step, and was stopped after about 10 minutes of CPU at tt. ngspice limits the time step to the print step when no maximum step is given, so the quiet parts of each period were walked in 1 ns steps. A time point costs about 45 ms of CPU for the 724 transistors of clk_gen, slot_seq and five slot_drv.

## 2. Fix

The bench gives a maximum step of 100 ns and releases rst_n before the first boundary, so that two boundaries and the mid-period between them cover every figure. It now runs 25.6 us, a little over one master period, and takes about 3.5 minutes of CPU at every corner (213 to 215 s of analysis time).
