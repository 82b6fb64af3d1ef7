# bias_gen: OTA current over corners

## 1. Failure

The beta multiplier of the first bias gave OTA tail currents of 5.07, 7.53 and 11.16 uA at ss_cold, tt and ff_hot. Its current follows n kT/q over an rppd resistor, so it falls with temperature, and the slow corner's rppd (9% high) takes off more. At ss_cold the slew current was 2.5 uA per side against 3.75 uA, and the folding sinks and PMOS sources kept only 24 to 28 mV of Vds above Vdsat.

## 2. Fix

The beta multiplier now runs in weak inversion (M1 8u/2u, M2 32u/2u, K = 4) and its unit diode M1 stands on a second diode, M8 (2u/4u). The resistor (eight rppd units of 0.5u/67.75u) then carries the Vgs of M8 plus the PTAT difference of M1 and M2. The Vgs of M8 falls with temperature and rises at the slow corner, the PTAT term does the opposite, and rppd has almost no temperature coefficient, so the current holds within 0.5% over the three sign-off corners. The stacked diode also lifts ncore to 0.6 V or more, so M6 holds the start node low once the loop runs. vbp is the PMOS diode M3 of the core.

vbnc comes from a longer diode (1u/16u) and vbpc from a longer triode device (1u/2.5u), so the sinks and sources sit further from the edge of saturation. vbn is mirrored from a copy of the sink and cascode at a third of their size, and vbpc's current now comes from that copy.

## 3. Result

The following table gives the operating point of one OTA with its bias, from a DC run of ota_fc and bias_gen with the CMFB held at its settled level (build/netlist netlists, the kit's corner libraries, plain ngspice). The stability bench prints the same figures for each of its nine loops (tail_LOOP_ua, source_margin_LOOP_mv, sink_margin_LOOP_mv) and their worst as stability.tail_min_ua, stability.source_margin_mv and stability.sink_margin_mv: 9.28, 9.28 and 9.20 uA, 62.4, 59.8 and 62.3 mV, and 72.8, 58.9 and 90.2 mV at tt, ss_cold and ff_hot.

| Corner | Tail (uA) | Source (uA) | Source margin (mV) | Sink margin (mV) | OTA and bias supply (uA) |
|---|---|---|---|---|---|
| tt | 9.30 | 4.06 | 63 | 78 | 28.3 |
| ss_cold | 9.29 | 4.06 | 60 | 63 | 27.0 |
| ff_hot | 9.25 | 4.04 | 63 | 96 | 30.6 |

The margin is Vds minus the model's Vdsat. Both slew currents (half the tail and the source current) stay above 3.75 uA per side at every corner. The OTA takes 17.4 uA at tt, 2.4 uA over its budget of 15 uA, because its tail carries 9.3 uA for the noise (see the note on the sampled noise estimate), and the bias takes 10.9 uA. The whole circuit draws 118.4 uW at tt (`signoff sim signoff/hunvox.toml power --corner tt`), against the 120 uW budget and the 250 uW limit. The crossings of the ranges are in their own note.

## 4. Attempts

The following table lists the bias cores tried, with the tail current from the same DC run.

| Core | Tail at ss_cold, tt, ff_hot (uA) | Outcome |
|---|---|---|
| First circuit: beta multiplier in moderate inversion, rppd | 5.07, 7.53, 11.16 | falls a third at ss_cold |
| Vgs of one NMOS over 74% rppd and 26% rhigh | 9.03, 9.16, 9.00 | flat, but not a beta multiplier, and 6.1 uA where fast transistors meet slow passives, because rhigh spreads by 25% |
| Beta multiplier in weak inversion over rsil (3.8 mm) | 5.74, 7.37, 9.39 | still PTAT. A first run read flat because the start-up device leaked into ncore: M6, gated by an ncore near 0.24 V, left the start node at 0.5 V |
| Beta multiplier on a diode, rppd only (kept) | 9.29, 9.30, 9.25 | flat, 7.1 uA at the crossing |
