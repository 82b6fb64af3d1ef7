# Whole circuit with the extracted biquad 1

## 1. Failure

With biquad 1's extraction in signoff/hunvox.toml, every bench that holds biquad 1 simulated it, and the whole-circuit decks found no operating point: NaN at every node after gmin and source stepping and the transient operating point, on Sparse and on KLU. The block deck ran on the same extraction.

## 2. Cause

The whole-circuit decks depend on the starting guesses of bench/nodeset.inc, which name every node of the front end in the schematic's form. Of its 366 guesses on biquad 1, 360 named nodes that the extraction did not have:

- nets below an instance, which Magic writes as xcore_xdota_tail where the schematic has xcore.xdota.tail (only the slot nets were renamed, to xs0.bps),
- the inner node of every capacitor (xs0.xbp1.1), whose instance Magic numbers afresh (X24).

ngspice ignores a plain .nodeset on a missing node with a warning, but stops at once on one with an expression. A copy of the tone deck cut to 0.3 us (`signoff sim` on a configuration that adds biquad 1's layout key to signoff/hunvox.toml) stopped with '.nodeset syntax error' on v(xdut.xbq1.xcore.xdota.tail). The earlier failure, NaN at every node, was not run again here, and the guesses that it had are not recorded, but with the present guesses the extraction could not start at all.

The comparison of the two netlists found nothing else. The extraction has 370 MOS devices (1,528 fingers) with bodies on vss, vdd and the input pairs' tails, as in the schematic, 580 MIM units and 4,986 wiring capacitors from 0.001 to 878 fF (31.07 pF in all). No element name is used twice and no port is left unconnected. The 232 dummy units have their plates shorted and float between their wiring capacitors, so their 232 nets have no DC path but the 1 Tohm shunt that every deck sets, which holds them at 0 V in the operating point.

## 3. Fix

layout/extraction.py names every net below an instance in the schematic's form (xcore.xdota.tail), and gives each schematic capacitor's name to one drawn unit on the same two nets (336 of 348 drawn units, the other twelve being the extra quarters of the OTA load capacitors), so that every guess of bench/nodeset.inc reaches its node. With the renamed extraction the same 0.3 us deck converged by dynamic gmin stepping and ran to its end at tt (1,827 iterations, 234 s, on Sparse). A copy cut to two master periods (48 us) also ran to its end at tt, with the operating point in 223 s and 130 CPU s and 6,580 Newton iterations a period, against about 107 s and 6,574 iterations on the schematic. signoff/hunvox.toml therefore gives biquad 1 its layout key, and every bench that holds biquad 1 simulates the extraction.

## 4. Still open

The whole-circuit operating point leaves the cmfb_sc control nodes of all four OTAs at 0.16 V, as the block deck did (see the note on the psrr seeds that stopped), so their outputs' common mode makes the same large rise at the start. An initial condition at vbn plus about 8 mV (0.377 V at tt, 0.416 V at ss_cold, 0.334 V at ff_hot) on v(xdut.xbq1.xcore.bcm), v(xdut.xbq1.xcore.dcm), v(xdut.xbq2.xcore.bcm) and v(xdut.xbq2.xcore.dcm) removed that rise on the block deck.
