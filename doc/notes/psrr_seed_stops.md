# psrr seeds that stopped at 0.32 us

## 1. Failure

In the CI run, samples 4, 6 and 13 of the psrr row stopped at 0.32 us with 'timestep too small' at node vinp, in both of their runs. On the present design, with the estimated wire loads back in the schematic biquad 1, sample 3 stopped in the same way (`signoff sim signoff/hunvox.toml psrr --corner tt --samples 4`). No edge of the bench falls before 12 us, and vinp only carries the input source, its 10 pF and the open J switches, so the node named is not where the trouble lies.

## 2. Cause

A copy of sample 3's deck that saved every node reproduced the stop at 0.32 us, after time steps that doubled from 5 ns to 160 ns. Both OTAs' outputs rose together from 0.600 V to 0.688 V over those 0.32 us, and a copy run with a 0.1 us largest step showed the rise go on to 1.04 V within 4 us, in seed 1 as in seed 3. The cmfb_sc control nodes (bcm and dcm of biquad_core) had started at 0.16 V, against the 0.371 V that they reached when the rise ended. Those nodes have no DC path, so the operating point leaves them where junction and gate leakage balance, while the presets hold the outputs at vdd/2. Once the transient released the outputs, the common-mode loop pulled the control nodes up through C1 and C2 by moving both outputs by about 0.44 V. Every seed made that ramp, and some of them stopped on it when the step grew to 0.32 us.

## 3. Fix

bench/block.inc gives both control nodes an initial condition at the level to which they settle with the outputs at vdd/2, measured at each corner in a 10 us run of the block deck with the psrr preset (`signoff sim` on a copy of the deck). The following table gives the levels.

| Corner | vbn (V) | Settled control node (V) | Taken (V) |
|---|---|---|---|
| tt | 0.3689 | 0.3771 | 0.377 |
| ss_cold | 0.4105 | 0.4171 | 0.416 |
| ff_hot | 0.3241 | 0.3332 | 0.334 |

With the initial condition, the outputs moved by less than 3 mV in the first 10 us at each corner, against 0.44 V before, and all 16 seeds ran to their end at tt. The worst figure is 70.68 dB at sample 3, and the 16 figures span 70.68 to 85.85 dB (`signoff sim signoff/hunvox.toml psrr --corner tt --samples 16 -j 2`, 53.8 CPU minutes for 688 master periods, 4.7 s a period with other runs sharing the cores). No solver setting was changed.

The level is chosen by the supply, as the drive resistances of the block deck are, so a crossing corner with a supply of another corner's starts up to about 80 mV off. That still leaves a smaller start than the 0.21 V of the operating point.

On the extracted biquad 1, which signoff/hunvox.toml now simulates, all 16 seeds ran to their end as well, giving 49.92 dB at worst (sample 7) and 51.34 dB at best, with the worst change in period 2 (slot 2) in every seed (`signoff sim` with biquad 1's layout key, `--corner tt --samples 16 -j 1`, 98.5 CPU minutes in all). Each run without the step cost 6.8 to 11.1 CPU s and 1,020 to 1,142 Newton iterations a master period on the extraction, against 3.8 to 6.2 s and 659 to 664 iterations on the schematic, with six to ten other runs sharing the cores. Without mismatch the extraction gave 52.42 dB at ss_cold and 48.62 dB at ff_hot (`--corner ss_cold,ff_hot --samples 0`).
