# CPU time of the threshold testbench

## 1. Failure

The threshold testbench drove the StrongARM and the sign stage from a staircase of 81 levels of 0.75 mV, one level per master period after five settling periods, so a sample ran 88 master periods. A master period costs about 2.5 CPU seconds here whatever its length, because the clock and strobe edges set the time points. Seed 9 took 226 CPU seconds at tt, and the row's 16 samples plus the planted fault that reruns them cost about 2 CPU hours, which CI cannot afford.

## 2. Fix

The testbench now finds the flip by bisection within one transient. The .control block stops the transient early in p1 of every step, alters the DC value of Vlevel, and resumes up to the next step. The strobe at the end of that master period decides which half of the interval is kept. The circuit is never parsed again, so the mismatch draw of the sample holds for every step, and the supply ramp and bias start-up are paid once. Vlevel reaches the differential source through a 100 kohm and 1 pF filter, so each move has a 100 ns edge and has settled long before p2 samples the input.

The settings are listed in the following table.

| Setting | Value | Reason |
|---|---|---|
| settle_periods | 3 | the first level moves at 74 us, after the bias start-up (59 us at tt) |
| lowest, highest | -32 mV, +32 mV | covers the planted fault's 26 mV with margin |
| steps | 8 | brackets the flip to 0.25 mV |
| move_start | 2 us | in p1, while the sign stage is disconnected from the input |

The testbench writes one row per step (step, source_v, pin_v, q_v) to threshold_steps.txt. The post script takes the highest source with q low and the lowest source with q high, and reports the midpoints as threshold_mv (the magnitude of the source differential) and strongarm_offset_mv (the pin differential with its sign). It fails when no flip is found, when q is high below a level where it is low, and when the bracket is wider than 0.5 mV.

A sample now runs 11 master periods and costs 25 to 33 CPU seconds at tt.

## 3. Check against the staircase

Both testbenches were run over the same 16 seeds at tt, as listed in the following table (thresholds and offsets in mV, CPU time of the bisection in seconds).

| Seed | Staircase threshold | Staircase offset | Bisection threshold | Bisection offset | CPU |
|---|---|---|---|---|---|
| 1 | 0.375 | -0.384 | 0.375 | -0.385 | 30.6 |
| 2 | 1.125 | -1.130 | 1.375 | -1.380 | 32.7 |
| 3 | 0.375 | -0.360 | 0.625 | -0.609 | 29.3 |
| 4 | 2.625 | 2.625 | 2.625 | 2.625 | 28.7 |
| 5 | 0.375 | -0.373 | 0.625 | -0.622 | 29.2 |
| 6 | 0.375 | 0.367 | 0.375 | 0.366 | 26.2 |
| 7 | 0.375 | -0.368 | 0.375 | -0.366 | 27.1 |
| 8 | 1.125 | 1.121 | 1.125 | 1.120 | 26.5 |
| 9 | 4.125 | 4.128 | 3.875 | 3.878 | 25.4 |
| 10 | 0.375 | -0.361 | 0.625 | -0.610 | 28.1 |
| 11 | 0.375 | -0.384 | 0.375 | -0.385 | 25.6 |
| 12 | 1.125 | 1.117 | 1.125 | 1.117 | 27.2 |
| 13 | 1.125 | 1.123 | 1.375 | 1.373 | 26.3 |
| 14 | 1.125 | -1.120 | 1.375 | -1.369 | 28.8 |
| 15 | 1.875 | -1.870 | 1.625 | -1.619 | 27.6 |
| 16 | 1.875 | -1.874 | 1.375 | -1.374 | 32.8 |

Every bisection bracket lies within or touches the 0.75 mV bracket of the staircase. With five settling periods in place of three, the bisection gave the same figures for all 16 seeds.

The flip itself was located by slow sweeps in 0.1 mV steps, rising and then falling, through the same testbench. The following table gives the band over which the decision changes.

| Seed | Flip from the sweeps | Bisection | Staircase |
|---|---|---|---|
| 9 | 3.775 to 4.075 mV | 3.875 mV | 4.125 mV |
| 15 | -1.825 to -1.525 mV | -1.625 mV | -1.875 mV |
| 16 | -1.6 to -1.3 mV | -1.375 mV | -1.875 mV |

## 4. Decision near the flip

Within about 0.2 mV of the flip the decision is not monotonic in the input. For seed 9 the sweep gave q high at 3.875 mV, low at 3.975 mV and high again from 4.075 mV, and the falling sweep repeated this exactly, so it is numerical and not hysteresis of the latch. The threshold is therefore defined to about 0.1 mV, and a bisection step that lands in this band can move the result by that much. The bisection always narrows the interval, so this band cannot make its table inconsistent.
