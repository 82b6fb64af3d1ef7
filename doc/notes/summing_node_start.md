# Summing nodes without the rs tie

## 1. Failure

The plan's rs switches tied each OTA's summing nodes to vcmi in the slot gap. The tie charged the summing nodes' capacitance by the OTA's offset in every window, so a slot's offset gain was 1 + C_s/U1 and channel 1 failed the topology check (note on channel 1 in the topology check). With the ties removed from spice/biquad.spice, the memory bench at tt found no operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed.

## 2. Cause

A summing node now reaches nothing at DC but the gates of the input pair, open switches and capacitor plates. Its only path is ngspice's 1 Tohm rshunt, so the operating point has to set eight nearly floating nodes. Where the failed solves left those nodes was not recorded. The block deck found its operating point without the ties (CI run of commit 52ecf9b), which starts in p2 of slot 3 with every slot's plates preset. Why the whole circuit did not was not examined further.

## 3. Fix

bench/frontend.inc gives the eight summing nodes (dsp, dsn, bsp and bsn of both biquads) an initial condition of vdd/4, the level of vcmi. An initial condition holds its node during the operating point and releases it at the start of the transient. From there each slot's switched capacitors move the summing nodes' common mode to where they leave it. The product is unchanged by this, because it only fixes where a simulation starts.

## 4. Runs

The runs of the following table were made on the design without the ties, each by `signoff sim` on bench/long.toml or signoff/hunvox.toml with `-j 1` at tt unless the table names the corner, on the extracted biquad 1, with other simulations sharing the eight cores. Every run in the table found its operating point by dynamic gmin stepping and ended with its run check passed.

| Bench | Master periods | Figure | With the ties |
|---|---|---|---|
| power | 8 | 118.6666 uW, 10,413 Newton iterations a period | 118.67 uW |
| power | 6, the bench as committed | 118.6223 uW, 10,290 iterations and 199 CPU s a period | |
| settle | 4 | 3 nodes 1.2% off equation 1a (ota b's second update ends at 0.3011 V against 0.3047 V) | 0.3013 V against 0.3047 V |
| settle at ff_hot | 4 | 5.95 us, but 3 nodes 1.6% off equation 1a (ota b ends at 0.2997 V against 0.3047 V) | no run ended (time-out) |
| memory | 4 levels of 3 | crosstalk -69.341 dB, overload -45.935 dB, least summing node 0.3270 V | -102.433 dB, -99.637 dB, 0.2883 V (CI run of 3ef6176) |
| tone | 21 | 44.700 dB, 10,740 iterations and 232 CPU s a period | 44.422 dB |
| burst | 41 | 0.901% error (frame 8 worst), 10,648 iterations and 225 CPU s a period | not run |

The settle bench at ss_cold found no operating point. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, with the .ic on the summing nodes in place. The run with the ties had found its operating point there only by the transient fallback. The memory bench at ss_cold found its operating point for its first level but not for its second (-0.5, transient operating point failed with timestep too small). The cause of both is not found yet, so settling at ss_cold, the row's binding corner, and memory at ss_cold have no figure. At ff_hot the memory post printed crosstalk_db = -69.727 after its first two levels, and that run was stopped in its overload levels.

## 5. What the ties bought

Inter-slot memory rose from -102.4 dB to -69.3 dB at tt, still inside the -40 dB limit and the plan's -55 dB budget. A summing node now keeps the OTA's error voltage from one slot's window, about the output over the OTA's gain, and hands the next slot that voltage times C_s. The note on channel 1 estimated about -70 dB from 0.27 mV on 2.1 pF. With the tie the node was reset to vcmi in every gap, so the charge handed on was the offset's and did not depend on the signal. The deliberate overload at twice full scale, a printed figure with no limit, went from -99.6 dB to -45.9 dB, because a clipped OTA leaves a large error on its summing nodes for the next slot. That is the case of finding R7, now bounded by the overload figure rather than removed.

Against this, the difference offset fell from 0.96 to 0.20 mV over the 16 seeds (CI run of commit 52ecf9b) and every slot now moves by the OTA's offset alone, which is the property that the slots' shared OTAs rely on. The ties therefore stay out.
