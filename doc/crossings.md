# Hunvox crossing corners

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the three sign-off corners leave out. This file is written by `make crossings` (scripts/crossings.tcl) from those runs, and a run that failed or missed its limit is listed as such.

The crossing corners are given in the following table.

| Corner | Devices | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -20 | wcs |
| ff_hot_lv | ff | 1.08 | 85 | bcs |
| ss_bcs | ss | 1.08 | -20 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |
| tt_hot_lv | tt | 1.08 | 85 | typical |

The figures of each bench at those corners are given in the following table, worst over the bench's own sweeps, against the specification's limits.

| Bench | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | tt_hot_lv |
|---|---|---|---|---|---|---|---|
| stability | stability_diff | >= 60 | 87.69 | no figure (run exit 1) (missed) | no figure (run exit 1) (missed) | no figure (run exit 1) (missed) | no figure (run exit 1) (missed) |
| stability | stability_cm | >= 45 | 97.48 | no figure (run exit 1) (missed) | no figure (run exit 1) (missed) | no figure (run exit 1) (missed) | no figure (run exit 1) (missed) |
| startup | startup | <= 100 | 35.19 | 35.94 | 48.68 | 48.84 | 25.27 |
| threshold | threshold | <= 12 | 2.125 | 3.625 | 1.875 | 4.875 | 2.625 |
| ringdown | resonance | <= 2 | 0.0668 | 0.1332 | 0.0777 | 0.1209 | 0.1237 |

8 figures missed their limits or did not run, and each is listed in signoff/pending.
