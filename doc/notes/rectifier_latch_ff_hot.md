# Rectifier latch at ff_hot

## 1. Failure

In the settle bench at ff_hot (`signoff sim signoff/hunvox.toml settle --corner ff_hot`) the run check failed: the rectifier's SR latch decided at the first strobe (qb fell at 12.0562 us and q rose at 12.0563 us, 4.6 ns after strobe rose) and then flipped back at 12.2326 us, with strobe low since 12.2100 us. That time is p1 rising at the end of the boundary (236 ns after clk at ff_hot), when the sign stage's crossing switches, gated by p1 with q or qb, close. The same deck at tt kept its latch between strobes.

## 2. Cause and fix

Not found yet. The latch flips when p1's edge (0.83 ns at ff_hot) closes the crossing switches, which points at charge from those switches' gates reaching q and qb. The StrongARM and the sign stage are outside the timing section, so the run check is left to catch it, and the settle figure at ff_hot is not taken from this run. Without the check, the same record gives every node settled within 2.19 us, with ota b's and F1's p2 values 1.15% and ota c's 2.3% off equation 1a (the OTA's finite gain, as at tt).
