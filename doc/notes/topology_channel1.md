# Channel 1 in the topology check

## 1. Cause

The summing nodes of ota a (dsp, dsn) are shared by the four slots. In a slot's window the loop holds them at the OTA's own virtual ground, which lies one input offset away from zero. The rs phase tied them to vcmi in every slot gap, so each window began by charging their capacitance C_s from zero back to the offset, and that charge came from the slot's D. Charge balance on D over a period then gives a DC output of (1 + C_s/U1) times the offset instead of once. C_s is the same for every slot while U1 is not, so the excess is largest for channel 1, whose U1 is 1.531 pF against 9.284 pF for channel 12 and the zero-input slot and 10.764 pF for channel 23.

The cause was shown on analysis copies of the assembled topology deck at tt, each run in ngspice on one thread. The schematic copies use the schematic biquad 1, in which the deck's own biquad core puts the offset sources in series with each OTA's positive input. The extracted copies take the extraction of biquad 1 with the same sources placed at the gate of each OTA's positive input device. The following table gives ota a's shift for 1 mV of offset, fitted by scripts/topology.tcl, and C_s = (|shift|/offset - 1) U1 for each slot.

| Netlist | Summing nodes in the gap | Channel 1 (mV) | Channel 12 (mV) | Channel 23 (mV) | Zero input (mV) | C_s per slot (pF) | Failures |
|---|---|---|---|---|---|---|---|
| schematic | tied to vcmi | -1.3270 | -1.0538 | -1.0463 | -1.0539 | 0.501, 0.499, 0.498, 0.500 | 2 |
| schematic, 0.4 pF added on each node | tied to vcmi | -1.5880 | -1.0970 | -1.0835 | -1.0970 | 0.900, 0.901, 0.899, 0.901 | 2 |
| schematic | left alone | -1.0069 | -1.0009 | -1.0007 | -1.0011 | 0.011, 0.008, 0.008, 0.010 | 0 |
| extraction | tied to vcmi | -2.4031 | -1.2232 | -1.1939 | -1.2231 | 2.148, 2.072, 2.087, 2.071 | 6 |

Every slot gives the same C_s within 2%, the added 0.4 pF appears exactly, and without the tie the excess falls to 1% or less. Of the schematic's 0.50 pF, the estimated wiring is 60 fF and nearly all the rest is the gate capacitance of the OTA's 64/1 um input device. The drawn biquad 1 adds 0.57 pF from each summing node to ground and 0.50 pF between the two, which counts twice for a differential charge, so C_s is about 2.1 pF and channel 1's output moves by 2.4 times the offset. Ota b's summing nodes took the same charge from B, which section 4 covers.

## 2. Fix

The ties of all four summing nodes to vcmi are removed from biquad_core, for both biquads, and the drawn and extracted biquad 1 no longer holds them. The short of each OTA's outputs remains, so every window still opens from a zero differential output, which bounds the slot-change step. The summing nodes now carry into the next window only their settling error, the output over the OTA's gain. At full scale (0.3 V per side and 61 dB) that is about 0.27 mV, which on the extraction's 2.1 pF and channel 23's 6 pF integrators is about -70 dB of memory against the -40 dB limit. What is lost is the clean-up of a clipped integrator's summing node, which bears on memory.overload_db (a printed figure with no limit). The per-slot charge that the ties' switches injected when rs fell is gone too, which changes the per-slot error charges of the offset row.

Ota b's ties were removed as well because the same charge, taken from B at the start of each window, leaves the output sampled at the end of p2 off by C_s/B times ota b's offset (section 4). Biquad 1 loses four sw_n devices (702 devices in 80 tracks, 5651.3 by 260.8 um). LVS matches, and DRC shows only the recommended MIM.gR area rule, which is open as before (signoff run signoff/biquad1.toml --only drc,lvs).

## 3. Results

The removal of ota a's ties alone was run first, on the same analysis copies at each corner (ngspice, one thread, offsets of 1 mV and a 0.2 V step, 24 master periods a segment unless noted). The following table gives ota a's shift per slot, the spread of those shifts, the check's failures and the CPU seconds per master period.

| Corner | Netlist | Channel 1 (mV) | Channel 12 (mV) | Channel 23 (mV) | Zero input (mV) | Spread (mV) | Failures | CPU s per period |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | -1.0069 | -1.0009 | -1.0007 | -1.0011 | 0.0062 | 0 | 3.53 |
| ss_cold | schematic | -1.0038 | -1.0007 | -1.0005 | -1.0008 | 0.0034 | 0 | 4.84 |
| ff_hot | schematic | -1.0135 | -1.0025 | -1.0021 | -1.0027 | 0.0113 | 0 | 4.87 |
| tt | extraction | -1.2561 | -1.0125 | -1.0100 | -1.0104 | 0.2461 | 5 | 5.54 |
| tt | extraction, reltol 1e-4, chgtol 1e-14 | -1.1471 | -1.0065 | -1.0101 | -1.0121 | 0.1406 | 4 | 12.56 |
| ss_cold | extraction | -2.1290 | -1.0224 | -1.0102 | -1.0084 | 1.1207 | 5 | 5.49 |
| ff_hot | extraction | -1.5966 | -0.9894 | -1.0108 | -1.0156 | 0.6073 | 5 | 5.77 |
| tt | extraction, 48 periods a segment | -0.9939 | -1.0123 | -1.0100 | -1.0106 | 0.0184 | 2 | 6.17 |

On the schematic every slot moves by minus the offset within 1.4%, ota b's offset reaches no output by more than 0.09 mV, and the step leaves every output within 0.15 mV, where the resonant lowpass would sit at 9.6 to 57 mV. On the extraction channels 12 and 23 and the zero-input slot move within 1.6% at every corner. Channel 1's level there is not resolved in six samples a segment: its samples scatter by 8 to 13 uV about the fit (0.02 uV on the schematic and 4.8 uV on the extraction with the tie), most in the first segment, where the extracted deck is still starting up. At ff_hot the summing nodes' common mode rises from about 270 mV to 326 mV over the first periods with and without the tie. With 48 periods a segment the fit resolves channel 1 at -0.994 mV. The two failures left there are ota b's offset on channels 1 and 23 (0.25 and 0.28 mV), which section 4 covers.

Ring-down at tt (signoff sim signoff/hunvox.toml ringdown --corner tt, extraction) gave f0 = 1316.3 Hz, radius 0.97288 and f0_error_pct 0.0859 with ota a's ties removed, against 1316.3 Hz, 0.97288 and 0.0851 for an analysis copy with the tie, at 5.75 CPU s per period. In the same runs channel 23 follows channel 12's 295 mV ring with samples of at most 0.69 mV, and removing the tie changed them by at most 0.052 mV, which is -75 dB of channel 12's peak. With every tie removed the ring-down gave 1316.3 Hz, 0.97288 and 0.0850% at 9.38 CPU s per period with the cores shared, and channel 23's samples reached 0.76 mV and moved by at most 0.063 mV (-73.4 dB).

## 4. Ota b's offset

With ota b's ties kept, ota b's 1 mV moved the schematic's outputs by 0.038 to 0.084 mV and the extraction's by 0.14 to 0.28 mV, which fails channel 23 on the extraction. Times each slot's B (12 pF, or 6 pF for channel 23) these give 0.46 to 0.50 pF on the schematic and 1.68 to 1.71 pF on the extraction, the capacitance of ota b's summing nodes. The D loop fixes ota b's output in p1, when U samples it, and B then gives up that charge at the start of each window, so the output read at the end of p2 moves by C_s/B times the offset. In biquad 2 the sign stage samples ota d's output in p2, so this term reaches the rectified sample with a ratio that differs by slot. The following table gives the runs without any summing-node tie, on the same copies as above.

| Corner | Netlist | Ota a, channels 1, 12, 23, zero (mV) | Ota b, largest (mV) | Step, largest (mV) | Failures | CPU s per period |
|---|---|---|---|---|---|---|
| tt | schematic | -1.0070, -1.0009, -1.0007, -1.0012 | 0.0048 | 0.166 | 0 | 4.48 |
| ss_cold | schematic | -1.0060, -1.0006, -1.0004, -1.0013 | 0.0085 | 0.257 | 0 | 4.63 |
| ff_hot | schematic | -1.0118, -1.0025, -1.0021, -1.0027 | 0.0038 | 0.091 | 0 | 4.36 |
| tt | extraction, 48 periods a segment | -1.0156, -1.0096, -1.0097, -1.0104 | 0.0183 | 2.17 | 0 | 8.64 |

At ff_hot on the extraction with 24 periods a segment, channels 12, 23 and the zero-input slot gave -0.9908, -1.0095 and -1.0153 mV for ota a and at most 0.023 mV for ota b (12.53 CPU s per period), while channel 1's fit was again unresolved (three failures, its ota b and step shifts and the spread that its ota a shift of -1.1697 mV sets). The step's largest shift in the table is channel 1's, against its allowance of 5.7 mV (10% of J1/A1 times the step), and comes from its fit on the extraction. The CPU figures were taken with other runs sharing the cores.

## 5. The topology bench on the extraction

The runs of this section were made on the design without the summing-node ties, as the product now is. The topology bench once took its offsets from a copy of the biquad core that it defined ahead of the product's own. Biquad 1's extraction is flat, so in `make topology` that copy was never instantiated and the offset segments applied nothing. A flat netlist also leaves no place for a source in series with an input gate, so the bench now applies each offset as the change in current that it would cause in the OTA's positive input device. Two copies of that device (64/1 um) take the drain (foldn), source and body (tail) voltages of the real one through voltage followers. One copy has its gate at the summing node (dsp or bsp) and the other 1 mV lower, and the difference of their currents is added from tail to foldn. With no offset the two copies carry the same current, so nothing is added. The nets are reached by their schematic names, which the extraction keeps, so the same lines serve the schematic. A copy of the deck with one-period segments, run at tt with --schematic, added 0.1151 uA to ota a in its offset segment and nothing to ota b, and the reverse in the next segment. The same copy on the extraction added 0.1151 uA to ota a. The copies reproduce the channel current only. The gate charge of the real device still follows the summing node, which without the reset tie gives a constant charge and no per-period error. Each segment is 48 master periods long, as the post is told in bench/long.toml.

The following table gives the bench's figures on the extraction, with the first segment starting at time zero (ngspice, one thread, with other runs sharing the cores), next to the analysis copy with sources in series with the gates (section 4, 48 periods a segment).

| Corner | Offset applied as | Ota a, channels 1, 12, 23, zero (mV) | Spread (mV) | Ota b, largest (mV) | Step, largest (mV) | Failures | CPU s per period |
|---|---|---|---|---|---|---|---|
| tt | series gate source | -1.0156, -1.0096, -1.0097, -1.0104 | 0.0060 | 0.0183 | 2.17 | 0 | 8.64 |
| tt | input-device copies | -0.9203, -1.0099, -1.0102, -1.0109 | 0.0906 | 0.0861 | 0.973 | 0 | 8.72 |
| ss_cold | input-device copies | -1.2045, -1.0156, -1.0096, -1.0139 | 0.1949 | 0.1935 | 0.275 | 2 | 6.05 |

The tt row was made by `make topology` (signoff sim bench/long.toml topology --corner tt --out build/topology, then scripts/topology.tcl with 48-period segments) in 1679 s for 192.5 periods, and the ss_cold row by signoff sim bench/long.toml topology --corner ss_cold -j 1 --out build/runs/topo_ss with the same post, in 1165 s. Channels 12 and 23 and the zero-input slot agree with the series sources within 0.0005 mV, so the OTA sees the same offset. Channel 1 lies 0.095 mV away from the series run, and the largest ota b and step figures are channel 1's too. The offset is common to every slot, so that gap most likely comes from the fit's resolution of channel 1 rather than from the injection. The spread of 0.0906 mV passes the 0.1 mV limit with little margin, so a run whose channel 1 scatters a little more can fail.

Channel 1's samples leave residuals of 11.2 uV rms (24 uV at most) about the joint fit, against 0.8 to 1.9 uV for the other slots, and they are as large in the first segment as in the last. A refit of the same samples without the first 4 or 8 samples of the first segment moved channel 1's ota a shift to -1.129 and -1.107 mV and left the residuals at 11 uV, so a settled start alone would not resolve it. In the last 3 us of its window channel 1's output still moves by about 1 uV every 0.5 us, where channel 12's moves by 0.06 uV, which suggests that its sample still carries part of what the slot before it left on the OTA. Because channel 1 moves only 1.6% of the distance per sample, such an error is magnified in its fitted level, which moved by 0.21 mV between the refits above. Sampling channel 1 later in its window or fitting more samples would tighten the figure.

At ss_cold channel 1 fails on its ota a shift (20.5% from the offset against the 20% allowed) and on the spread. Its samples there fit within 1.19 uV rms, so the fit is resolved, but all three of its shifts carry about the same extra -0.19 to -0.28 mV (-0.2045 on ota a, -0.1935 on ota b, -0.275 on the step). Every shift is taken from the first segment's level, so this common term points to that level. Measured against the ota b segment instead, where ota b's own offset moved no slot by more than 0.0183 mV in the series-source runs of section 4, channel 1's ota a shift is -1.011 mV at ss_cold and -1.006 mV at tt, in line with the other slots. In the first segment channel 1 still rings from the start (its samples go from -0.006 to -0.067 mV and back to +0.030 mV at ss_cold), and its fitted level is an extrapolation of that ring. Section 6 gives the runs with a settled start.

## 6. Settled start

The bench now runs a lead-in of 48 master periods with no offset ahead of its four segments, 240.5 periods in all, and the post is given the lead-in (the last argument in bench/long.toml) and fits no sample in it. The post fails a record that does not end where the lead-in and the segments end, so a lead-in count other than the deck's cannot shift the segments.

The lead-in covers the start of the summing nodes. The preset starts them at 0.3 V, and with no tie their common mode then moves to the level that the slots' switched capacitors set (279.9 mV at ss_cold, 313.3 mV at tt and 356.5 mV for ota a at ff_hot) with a time constant of about 7 master periods. It lies within 0.1 mV of that level after 40 periods and within 0.04 mV after 48 at every corner (the deck's topology_cm.txt). A fit over the start therefore met a drift that the second-order ring of the fit does not hold.

The following table gives the bench's figures on the extraction, run by `signoff sim bench/long.toml topology --corner CORNER -j 1 --out build/runs/topo_CORNER`, whose post is scripts/topology.tcl with 48-period segments and the 48-period lead-in. Each run shared the eight cores with four to five other runs. The rms residual is that of channel 1's samples about the post's joint fit, taken from the run's topology.txt, and the CPU time is ngspice's transient analysis time over the 240.5 periods.

| Corner | Ota a, channels 1, 12, 23, zero (mV) | Spread (mV) | Ota b, largest (mV) | Step, largest (mV) | Channel 1 residual, rms and largest (uV) | Failures | CPU s per period |
|---|---|---|---|---|---|---|---|
| ss_cold | -1.0469, -1.0108, -1.0087, -1.0105 | 0.0382 | 0.0151 | 0.0263 | 0.62, 2.67 | 0 | 5.17 |
| tt | -0.8114, -1.0115, -1.0100, -1.0118 | 0.2004 | 0.1170 | 0.9909 | 11.16, 27.86 | 1 | 6.68 |
| ff_hot | -1.7406, -1.0181, -1.0137, -1.0162 | 0.7269 | 0.1103 | 15.785 | 67.10, 158.21 | 3 | 10.17 |

At ss_cold the settled start removes both failures of section 5, and every slot moves by minus the offset within 4.7%. Channels 12 and 23 and the zero-input slot move by -1.009 to -1.018 mV at every corner, with residuals of 0.7 to 5.9 uV. At tt channel 1 fails on the spread (0.1 mV allowed), and at ff_hot on its ota a shift, on its step shift (5.71 mV allowed) and on the spread. Its fitted ring there (c1 = 1.909, c2 = -0.931) is also off equation 1a's (1.948, -0.964), which ss_cold matches within 0.0003.

Channel 1's residuals grow with temperature (0.62, 11.2 and 67 uV at -20, 27 and 85 C), so its samples carry a term that the ring of equation 1a does not hold. At ss_cold its output is flat to 0.3 uV over the last 8 us of every window. At ff_hot it moves there by 10 to 60 uV, differently in every period. In the same run the zero-input slot ends every window with the same tail (4.9 uV falling to 0.6 uV), while channels 12 and 23, which sample the input, end theirs with tails that differ from period to period by up to 25 uV. Because channel 1 turns so little per sample (1 - c1 - c2 = 0.016), such a term is magnified about 60 times in its fitted level.

The following attempts were made on the recorded runs and on one analysis copy, and none resolves channel 1 at ff_hot.

| Attempt | Corner | Channel 1, ota a (mV) | Channel 1, step (mV) | Spread (mV) | Failures |
|---|---|---|---|---|---|
| sample 0.1 us before the window's end instead of 0.5 us (refit of the ff_hot record) | ff_hot | -1.7288 | 16.311 | 0.7149 | 3 |
| sample 1, 2 or 3 us before the end (same record) | ff_hot | -1.7457, -1.6805, -1.5896 | 14.748, 12.136, 10.020 | 0.7322, 0.6674, 0.5764 | 3 |

Adding the other slots' changes between samples to the fit lowered channel 1's rms residual only from 11.16 to 10.09 uV at tt and from 67.10 to 65.00 uV at ff_hot, so the term is not a linear crosstalk from the other slots. A copy of the ff_hot run deck with reltol 1e-4 and chgtol 1e-14 in place of the block deck's 5e-4 and 1e-12, stopped after 24.5 periods (plain ngspice, one thread, 20.7 CPU s per period), gave the same wander of channel 1 in its windows (tens of uV in the last 10 us) and jumps between its samples of the same size, so the solver's tolerances do not set it. Longer segments would narrow the fit only as the square root of their length, so the spread at ff_hot (0.73 mV against 0.1 mV) would call for about 50 times as many samples. Section 7 gives the cause.

## 7. Maximum step

The block deck's benches take a 0.5 us maximum step, and in the second half of a window, where nothing switches, the solver takes steps of that size. Copies of the ff_hot run deck stopped after 24.5 periods (plain ngspice, one thread) were run with other maximum steps and tolerances. The following table gives how far channel 1's output moves over the last 8 us of each of its windows in periods 1 to 5, and the CPU seconds per period. The first row is the whole ff_hot run of section 6.

| Maximum step | reltol, chgtol | Channel 1 in its last 8 us (uV) | CPU s per period |
|---|---|---|---|
| 0.5 us | 5e-4, 1e-12 | 20.3 to 48.5 | 10.17 |
| 0.5 us | 1e-4, 1e-14 | 30.0 to 103.1 | 20.7 |
| 0.1 us | 5e-4, 1e-12 | 1.1 to 3.2 | 8.4 |
| 0.1 us | 1e-4, 1e-14 | 1.1 to 2.1 | 16.0 |

With the 0.1 us step channel 1's samples follow a smooth ring (second differences of -17 to 2 uV against -65 to 65 uV at 0.5 us), so the wander of section 6 was the solver's and not the circuit's. The bench therefore runs with a 0.1 us maximum step and the block deck's tolerances. Over the whole bench this takes 1.7 times the time points but no more Newton iterations (264,799 against 267,832 at tt and 270,401 against 377,329 at ff_hot), so the CPU time per period went from 6.68 to 7.45 s at tt and from 10.17 to 7.53 s at ff_hot.

The following table gives the bench's figures on the extraction with the lead-in and the 0.1 us step, run by `signoff sim bench/long.toml topology --corner CORNER -j 1 --out build/runs/topo_CORNER` with the post of bench/long.toml. Each run shared the eight cores with four to ten other runs, and the columns are those of section 6.

| Corner | Ota a, channels 1, 12, 23, zero (mV) | Spread (mV) | Ota b, largest (mV) | Step, largest (mV) | Channel 1 residual, rms and largest (uV) | Failures | CPU s per period |
|---|---|---|---|---|---|---|---|
| tt | -1.0354, -1.0116, -1.0101, -1.0118 | 0.0254 | 0.0055 | 0.1429 | 0.50, 1.77 | 0 | 7.45 |
| ss_cold | -1.0478, -1.0108, -1.0087, -1.0105 | 0.0391 | 0.0157 | 0.0174 | 0.62, 2.68 | 0 | 6.82 |
| ff_hot | -1.0337, -1.0152, -1.0138, -1.0162 | 0.0199 | 0.0364 | 1.2269 | 3.01, 6.01 | 0 | 7.53 |

Every corner gives topology_failures = 0. Every slot moves by minus ota a's offset within 4.8%, ota b's offset moves no slot by more than 0.037 mV, and the step moves channel 1 by at most 1.23 mV against its 5.71 mV allowance and the other slots by at most 0.008 mV. Channel 1's fitted ring matches equation 1a's (c1 = 1.948, c2 = -0.964) within 0.002 at every corner.

## 8. Whole circuit

Without the ties the summing nodes have no DC path but the switches' leakage and ngspice's rshunt, so the operating point leaves their level undefined. On the design without the ties the memory bench at tt (signoff sim bench/long.toml memory --corner tt) found no operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed. A copy of that deck with an initial condition of vcmi on the eight summing nodes converged by dynamic gmin stepping and ran its first 0.3 us. The whole-circuit benches (bench/frontend.inc) therefore start the eight summing nodes at vcmi's level by initial conditions. In the block deck the preset starts the summing-side plates of every slot array at 0.3 V, and the operating point of the topology runs put biquad 1's four summing nodes there as well. Whole-circuit runs of the present design are not reported in this note.

A CI run of the design without the ties (commit 52ecf9b) was stopped before its power bench. The rows that had ended gave the figures in the following table, against those of the design with the ties (CI run of 3674b8a).

| Row | With the ties | Without the ties |
|---|---|---|
| offset, worst of 16 seeds | 0.962 mV | 0.202 mV |
| psrr, worst seed | 49.92 dB (16 seeds) | 50.73 dB (11 seeds ended) |
| resonance at tt and ss_cold | 0.0851 and 0.0790 % | 0.0850 and 0.0789 % |
