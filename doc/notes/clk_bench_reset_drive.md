# Reset drive in the clocks bench

## 1. Failure

At ss_cold the clocks bench stopped with 'timestep too small' on rst_n at a seq_clk edge (13.39 us, and 25.23 us in an earlier run), with rst_n driven through 1 kohm. A 200 fF load on rst_n moved the stop to the first boundary (1.24 us). tt and ff_hot ran through.

## 2. Fix

rst_n is driven through 100 ohm, which runs through at every corner. The cause inside the sg13g2_dfrbpq_1 model was not found, so a bench that drives rst_n of slot_seq through a high impedance at ss_cold may meet the same stop.
