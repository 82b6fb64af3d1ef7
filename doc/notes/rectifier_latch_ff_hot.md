# Rectifier latch with strobe low

## 1. Failure

The run check of the whole-circuit benches (scripts/runcheck.tcl) fails a run when the rectifier's SR latch (xdut.q, xdut.qb) changes while strobe is low. Two runs failed it. The power bench at tt, in the CI run of commit d4d4c17, saw q change at 156.19 us. The settle bench at ff_hot saw the latch decide at the first strobe (qb fell at 12.0562 us) and flip back at 12.2326 us, with strobe low since 12.2100 us. Both times lie in the last step of the slot boundary, just before p1 rises and the crossing switches of the sign stage close.

## 2. Cause

The flip is numerical. It was reproduced on commit d4d4c17 by the power deck that `signoff sim signoff/hunvox.toml power --corner tt` writes, stopped at 156.35 us with the latch's nodes saved. The run check of that record fails with "q changes at 156.191647 us with strobe low", as in CI. The time points around the flip are listed in the following table (voltages in V).

| Time (us) | Step (ns) | strobe | p1e | q | qb | oa | ob |
|---|---|---|---|---|---|---|---|
| 156.1697 | | falls | 0 | 1.200 | 0.000 | 0.000 | 1.199 |
| 156.1892 | 4.553 | 0 | 0 | 1.200 | 0.000 | 0.000 | 0.000 |
| 156.1912 | 1.964 | 0 | 0 | 1.200 | 0.000 | 0.000 | 0.000 |
| 156.1916 | 0.487 | 0 | 0 | 0.031 | 1.098 | -0.001 | 0.001 |
| 156.1918 | 0.170 | 0 | 0 | -0.002 | 1.197 | 0.000 | 0.000 |
| 156.1954 | | 0 | starts to rise | 0.000 | 1.200 | 0.000 | 0.000 |

The latch crosses from one stable state to the other within one time step of 0.49 ns. Its set and reset inputs (oa, ob) stay within 1 mV of vss, strobe has been low for 22 ns, and p1e and the crossing-switch gates have not yet moved. Nothing in the circuit drives the latch at that moment, so no physical disturbance explains it.

The same deck with `set xtrtol=1` in place of 7 (trtol 1, otherwise unchanged) held the latch through every edge up to 156.35 us, and its run check passed. It took 22,924 time points against 13,217. Between 96 us and 156 us the two runs differ by at most 0.012 mV in rectp - rectn and 0.53 mV in b2p - b2n, compared at common times, edges included.

Loosening the solver of the short deck (section 3) gives the same kind of fault. With trtol 30 and reltol 1e-3, and phases from clk_gen, the latch stayed at its metastable point (q = qb = 0.635 V) for whole periods, and flipped between its stable states at strobe falls and 6 ns before p1 rose, with oa and ob below 10 mV. A charge tolerance of 1e-16 did not stop these flips.

## 3. Measured disturbance

bench/rectifier.sp drives the StrongARM and the sign stage from bias_gen and from bench phases with the drivers' output resistance and edges of the block deck, and the strobe from an inv_4. The input is held about vdd/2 through 3 kohm and 6 pF a side and steps once a period through ±2, ±5, ±20 and ±300 mV. Its post (scripts/rectifier.tcl) fails the run when q or qb crosses vdd/2 within a time step over which strobe stays low, when the latch is unresolved as strobe falls, or when a decision on more than 10 mV goes against the input. It also prints q, qb, oa and ob through every rising p1 (post.log). The figures at each corner are listed in the following table (`signoff sim signoff/hunvox.toml rectifier --corner CORNER`, 12 periods).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| latch_breaches | 0 | 0 | 0 |
| latch_changes | 24 | 24 | 24 |
| wrong_decisions (of 7 checked) | 0 | 0 | 0 |
| reset_peak_mv (oa, ob from 5 ns before to 100 ns after p1 rises) | 0.03 | 0.02 | 0.04 |
| latch_droop_mv (q, qb from their rails over the same window) | 4.98 | 3.80 | 5.54 |
| CPU s per master period (ngspice's analysis time) | 2.4 | 2.7 | 2.6 |

The kick of p1e through the and2 gates moves q and qb by 4 to 6 mV, and 12 mV in the whole circuit at tt and ff_hot. That is about 2% of the swing needed to trip a sg13g2_nor2_1 input, and the resets hold oa and ob within 0.1 mV. The same deck with clk_gen in place of the bench phases, and the whole circuit of this tree (settle at ff_hot, power at tt to 156.6 us, each with the latch's nodes saved), kept the latch at every edge. The power bench at tt on this tree (`signoff sim signoff/hunvox.toml power --corner tt`) passed its run check over all 8 periods, with 12 latch changes, all inside strobe pulses.

## 4. Fix

No circuit change is needed. Gating the crossing switches through two sg13g2_inv_1 cut the kick on q and qb to 0.07 mV at ff_hot and left the threshold at 2.625 mV worst of 16 seeds. It was taken out again, because the kick was never near the trip point and the loosened short deck flipped that version too.

The mend belongs in the whole-circuit solver settings, which the rectifier's files do not hold. trtol 1 (`set xtrtol=1`) stopped the reproduced flip at 1.7 times the time points. Whichever setting the whole-circuit decks take, the run check stays as it is, and the rectifier bench checks the latch on its own at every corner.
