# Presets on the extracted biquad 1

## 1. Finding

With biquad 1's layout key set, the first psrr run on the extraction stopped at once in both samples with `.ic syntax error` on `v(xdut.xbq1.xs0.bps)` (`signoff sim signoff/hunvox.toml psrr --corner tt --samples 2`).

## 2. Cause

Magic's netlist is flat and names the net xs0/bps as xs0_bps. signoff renames probes to the flat form only below instances at the deck's top level, and the block deck places biquad 1 inside its subcircuit block_b1 (the whole-circuit decks inside hunvox). Every preset and probe of a slot's plates therefore named a node that did not exist.

## 3. Fix

layout/extraction.py names the slot nets xs0.bps in the flat extraction, so ngspice calls them xdut.xbq1.xs0.bps, as in the schematic, and biquad1's `extracted` key names that netlist in both configurations. signoff still checks it against the schematic and Magic's capacitance. A first version that put each slot's devices back into a subcircuit of their own stopped at 0.64 us with 'timestep too small' on vinp in both samples, where the flat netlist with the same elements ran, so the netlist stays flat.

## 4. Later change

The whole-circuit starting guesses name biquad 1's inner nets and capacitor nodes too, so layout/extraction.py now names every net below an instance in the schematic's form (xcore.xbota.foldp as well as xs0.bps) and gives each schematic capacitor's name to one drawn unit on its nets (see the note on the whole circuit with the extracted biquad 1). The block deck's initial conditions on the CMFB control nodes (xcore.bcm, xcore.dcm) reach the extraction by the same names.
