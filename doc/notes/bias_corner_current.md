# bias_gen: OTA current over corners

## 1. Failure

The beta multiplier of the first bias gave OTA tail currents of 5.07, 7.53 and 11.16 uA at ss_cold, tt and ff_hot. Its current follows n kT/q over an rppd resistor, so it falls with temperature, and the slow corner's rppd (9% high) takes off more. At ss_cold the slew current was 2.5 uA per side against 3.75 uA, and the folding sinks and PMOS sources kept only 24 to 28 mV of Vds above Vdsat.

## 2. Fix

The core is now a threshold-referenced loop. The Vgs of M1 (2u/4u) across a resistor sets the current, a follower (M2) drives the resistor, and the PMOS diode M3 that carries the resistor current is vbp. The Vgs of sg13_lv_nmos rises by 17% from tt to ss_cold and falls by 19% to ff_hot, which cancels most of the spread of a resistor of 74% rppd (eight 0.5u/43.4u units) and 26% rhigh (0.5u/19u), whose negative temperature coefficient takes up the rest. A weak pull-up (M5) turns on M7, which pulls vbp down until M6 sees the loop running.

vbnc comes from a longer diode (1u/16u) and vbpc from a longer triode device (1u/2.5u), so the sinks and sources sit further from the edge of saturation. vbn is mirrored from a copy of the sink and cascode at a third of their size, and vbpc's current now comes from that copy.

## 3. Result

The following table gives the operating point of one OTA with its bias, from a DC run of ota_fc and bias_gen with the CMFB held at its settled level (build/netlist netlists, the kit's corner libraries, plain ngspice). The stability bench prints the tail current of each of its loops (tail_LOOP_ua), which agrees within 1%.

| Corner | Tail (uA) | Source (uA) | Source margin (mV) | Sink margin (mV) |
|---|---|---|---|---|
| tt | 9.16 | 4.00 | 62 | 77 |
| ss_cold | 9.03 | 3.95 | 59 | 62 |
| ff_hot | 9.00 | 3.93 | 62 | 94 |

The margin is Vds minus the model's Vdsat. Both slew currents (half the tail and the source current) stay above 3.75 uA per side at every corner. The OTA takes 17.2 uA at tt, 2.2 uA over its budget of 15 uA, because its tail carries 9.2 uA for the noise (see the note on the sampled noise estimate). The startup bench's five OTAs with their bias and clock drivers draw 96.5 uA at tt (`signoff sim signoff/hunvox.toml startup --corner tt`), about 116 uW, so the whole circuit is estimated near 117 uW against the 120 uW budget. The crossings of the ranges are in their own note.
