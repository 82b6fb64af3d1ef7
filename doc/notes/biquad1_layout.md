# Biquad 1 layout

## 1. Design

layout/biquad1.py draws the subcircuit biquad1 of spice/biquad.spice (biquad_core and the four slot arrays of biquad 1) with the kit's PCells (nmos, pmos, cmim, via_stack, ntap1, ptap1) in one KLayout process. It reads its devices from build/netlist/biquad1.spice, the netlist that LVS compares against, so every size, finger count and unit count follows the schematic. `make layout` writes build/gds/biquad1.gds and the regrouped extraction that the benches simulate (section 4).

The cell is one row of regions from left to right: ota a with its cmfb_sc, ota b with its cmfb_sc, the six rs switches, then slots 0 to 3. Each region holds a row of transistors at the bottom, a channel of Metal4 tracks above it and its capacitors above the channel. Every device terminal rises to its net's track on its own Metal3 lane, and every capacitor plate comes down to its track on a Metal5 lead. A net used in one region only takes a track that the other regions reuse, and a net that crosses regions has a track of its own, so no two nets share metal on one layer. The two nets of every differential pair (xp and xn, the summing nodes, the outputs, each slot's plates, the OTA's folding nodes) lie side by side between two shield tracks tied to vss, so both see the same neighbours over the whole channel.

Each transistor is drawn beside its own tap (ptap1 for NMOS, ntap1 of 1 um for PMOS), so every device lies within 20 um of a tie. Devices longer than that are cut into pieces in parallel. Sources and drains are strapped on Metal2 below the device and the gates by a poly bar above it.

## 2. Matching

The matched pairs of each OTA are drawn as pieces of two fingers (one finger for the 16 um long sinks) in ABBA order, as listed in the following table.

| Pair | Pieces a device | Order |
|---|---|---|
| M1, M2 (input pair) | 4 of 2 fingers | ABBAABBA |
| M3, M4 (PMOS sources) | 3 of 2 fingers | ABBAAB |
| M5, M6 (PMOS cascodes) | 3 of 2 fingers | ABBAAB |
| M7, M8 (NMOS cascodes) | 6 of 2 fingers | ABBAABBAABBA |
| M9, M10 and M11, M12 (sinks) | 6 of 1 finger | ABBAABBAABBA |

Each slot tile holds columns of six 1 pF units (25.77 um square on a 30 um pitch). B and D form one common-centroid array and A and U another, in the column order Xp Yn Xn Yp Yp Xn Yn Xp, repeated where a side needs four columns. The partial unit of a side sits at the top of its last column. J and F follow in one column a side, and a column of dummies closes each array at both ends. Columns that are not full are topped with dummies. Every dummy has its plates shorted, so LVS drops it. The top plate of every slot capacitor is its summing-node side (the first node in slot_arrays.spice).

The OTA load capacitors (93 um square) exceed the largest MIM that the kit allows (MIM.g, 75 um square), so each is drawn as four 46.5 um quarters in parallel with the same area.

## 3. Results

The figures below were made by the commands named in the table. The layout gained its shield tracks (see the note on supply rejection and channel tracks) after the two extraction timings.

| Check | Result | Command |
|---|---|---|
| DRC | every rule of the kit's deck passes but the recommended MIM.gR (section 5) | `signoff run signoff/biquad1.toml --only drc` |
| LVS | 706 devices and 64 ports match | `signoff run signoff/biquad1.toml --only drc,lvs` |
| Size | 5,683.0 by 260.8 um, 1.482 mm2 | same, figure biquad1.area_um2 |
| Size without the summing-node ties (four sw_n fewer) | 702 devices, 5,651.3 by 260.8 um, 1.474 mm2 | `signoff run signoff/biquad1.toml` in the CI run of commit 0031ab2, figure biquad1.area_um2 |
| Channel | 80 tracks, shields included | `make layout` |
| Magic extraction | 47.9 s wall (45.1 s CPU) for 580 MIM units and 706 transistors, on the layout before the shields | `magic -dnull -noconsole` on the extract.tcl that signoff writes, timed with `time` |
| Magic extraction, final layout | 43.8 s wall, with DRC running beside it | `signoff run signoff/biquad1.toml -j 2`, from the times of extract.log.cmd and flat.spice in its cells folder |
| Extraction and match | 48.6 s wall, on the layout before the shields | `signoff extract signoff/biquad1.toml biquad1` |
| Wiring capacitance | 31,074 fF in all (biquad1.wiring_fF) | `signoff run signoff/biquad1.toml -j 2` |
| Resonance on the extraction | 0.087, 0.081 and 0.119% at tt, ss_cold and ff_hot (row: at most 2%) | same, ringdown bench |
| Resonance on the extraction, CMFB start of the block deck | 0.085% at tt, 0.116% at ff_hot | `signoff sim signoff/biquad1.toml ringdown --corner tt`, `signoff sim signoff/hunvox.toml ringdown --corner ff_hot` |
| Planted fault | the missing top-plate via is caught by LVS (96 MIM groups in the layout against 64) | same, fault biquad1_top_plate_via |
| Supply rejection on the extraction | 50.3 to 50.8 dB over 2 seeds at tt (row: at least 36 dB), 6 min 56 s wall | `signoff sim signoff/hunvox.toml psrr --corner tt --samples 2` |
| Supply rejection on the extraction, CMFB start of the block deck | 49.92 to 51.34 dB over 16 seeds at tt, worst at sample 7, 52.42 dB at ss_cold and 48.62 dB at ff_hot without mismatch | `signoff sim signoff/hunvox.toml psrr --corner tt --samples 16 -j 1` with biquad 1's layout key, and `--corner ss_cold,ff_hot --samples 0` |

Magic took 44 to 48 s for 580 MIM units, well under the 2 to 3 minutes per 256 units that the plan assumed.

## 4. Extracted netlist

Magic's netlist is flat, writes every finger as a transistor of its own and names a net xs1_bps for xs1/bps. layout/extraction.py merges parallel fingers back into one device with their summed width, areas and perimeters (1,528 fingers into 370 devices), and names every net below an instance as the schematic does (xs1.bps, xcore.xbota.foldp), which ngspice calls xdut.xbq1.xs1.bps as in the schematic. It also gives each schematic capacitor's name to one drawn unit on the same nets, so that the capacitor's inner node exists too. The block and whole-circuit benches preset, probe and guess biquad 1's nodes by these names from inside the deck's own subcircuits, where signoff does not rename them. biquad1 names this netlist as its `extracted` in both configurations, and signoff compares it with the schematic and with Magic's capacitance before any run. make builds it from `signoff extract` with that key set empty.

## 5. Open points

signoff judges the resonance row as schematic, because the block deck also holds bias_gen and the switches of biquad 2's J branches, which are not drawn. The row stands in signoff/pending with its figures.

The recommended rule MIM.gR allows 174,800 um2 of MIM on a whole chip. Biquad 1 holds 241,128 um2 in its capacitors and 154,070 um2 in 232 dummies, so the rule stands in signoff/pending. Fewer dummies would not close it, since the capacitor plan of section 4 of the architecture sets the rest.

The cell is long and low because both OTAs lie in the same row as the switches. Folding the OTA rows or stacking the slots would bring it near the plan's 0.2 mm2 of MIM plus wiring.
