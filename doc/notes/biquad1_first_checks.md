# Biquad 1 layout: first DRC and LVS findings

## 1. Findings

The first GDS from layout/biquad1.py failed four DRC rules and then LVS, as listed in the following table (`signoff run signoff/biquad1.toml --only drc` and `--only drc,lvs`).

| Finding | Cause | Fix |
|---|---|---|
| NBL.a, 304 places | The deck grows buried layer 1 um inside every NWell over 3 um wide, and its union with the ntap1 cell's own buried layer left slivers under 1 um | the tap's buried layer is raised over the tap column to the top of the grown layer, which gives the union no sliver |
| LVS, 8 pnpMPA and 24 PMOS missing | the first fix drew the buried layer under the whole well, and Magic reads a PMOS over buried layer as a pnpMPA | the drawn buried layer stays in the tap column, clear of every device |
| M2.d, 940 places | the Metal2 pad of a via_stack from Metal1 to Metal3 is 0.058 um2, under the 0.144 um2 minimum | each such stack gets a Metal2 pad of 0.29 by 0.52 um |
| MIM.g, 4 places | ota_fc's load capacitors are 93 um square, over the 75 um square allowed for one MIM | each is drawn as four 46.5 um quarters in parallel, which LVS merges to the same area |

After these fixes DRC fails only the recommended rule MIM.gR, and LVS matches.
