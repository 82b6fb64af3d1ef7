# Hunvox architecture notes

## 1. Departures from the plan

The design follows the plan's blocks, phases and boundary order. It departs from the plan where the following table says, each for the reason given.

| Item | Plan | Design | Reason |
|---|---|---|---|
| sw_tg, sw_n ports | a b g gb, a b g | a b g gb vdd vss, a b g vss | the bulks of the switch devices need their supplies as ports, for netlisting and for LVS of the drawn biquad |
| slot_drv outputs | the gated phases of one slot | s_p1 s_p1b s_p1e s_p2 s_p2b s_p2e s_we s_web s_wee s_clr s_clrb | transmission gates need both polarities, and clear drives per-slot switches that reset B and D to (vcmi, vcmo) |
| Reset switches of U, A, J and F | gated by slot and phase | driven by the ungated phases | every slot's empty capacitors are reset in every period, which needs no slot bit, and only switches that reach shared nodes are slot-gated |
| Unit capacitor | 0.5 pF or more | 1 pF (25.77 um square) | halves the number of units (658 in both biquads) for simulation and extraction, with 0.04% matching per unit |
| J of biquad 2 | sampled | connected straight from ota b's held output in p1 | ota b holds the slot's output through p1, so J2 needs no sampling phase, and its delay is the z^-1 of equation 1a |
| slot_drv stages | fewer stages | the buffered complements are kept | a driver without sg13g2_buf_4 held the boundary order, but the whole circuit's operating point failed with it (doc/notes/slot_drv.md) |
| ota_fc output load | none in the cell | 13 pF of MIM on each output | the load narrows the noise bandwidth, which brings the sampled OTA noise to 0.47 of the switch kT/C (doc/notes/ota_noise_estimate.md). It adds about 0.087 mm2 of MIM for five OTAs |
| bias_gen core | beta multiplier | beta multiplier in weak inversion on a stacked diode, eight rppd units | the first core's current fell by a third at ss_cold. The stacked diode's Vgs and the PTAT term cancel at the three corners (doc/notes/bias_corner_current.md) |
| ota_fc gain | 70 dB over the swing, or predistorted ratios | 66.3 to 66.9 dB at the centre, ratios not predistorted | NMOS cascodes of this kit give gm/gds near 40 at any length. The resonance row is met with f0 0.13 to 0.16% low (doc/notes/ota_gain_swing.md) |
| Whole-circuit time-step control | trtol 7, the value that ngspice's XSPICE bridges are set back to | trtol 1 (`set xtrtol=1`) | at 7 the solver let the rectifier latch jump to its other state within one time step at some clock edges, and trtol 1 held it at 1.42 times the CPU with outputs within 0.002 mV (doc/notes/bench_cpu_time.md) |
| slot_seq layout check | the kit's DRC | the kit's DRC without its global density rules | the density minimums bound a whole die and are met by the chip's fill inside its seal ring (doc/notes/flow_density.md) |
| Whole-circuit solver | KLU | Sparse | with the present bias_gen, KLU's gmin and source stepping ended in NaN at every node and Sparse converged (doc/notes/whole_circuit_convergence.md) |
| rs in the slot gap | shorts each OTA's outputs and ties its summing nodes to vcmi | shorts each OTA's outputs only | the tie charged the summing nodes' capacitance (0.5 pF on the schematic, 2.1 pF on the extraction) by the OTA's offset in every window, which made a slot's offset gain 1 + C_s/U1 and failed channel 1 (doc/notes/topology_channel1.md). The summing nodes then have no DC path, so every whole-circuit bench starts them at vcmi's level by .ic (doc/notes/summing_node_start.md) |
| tone, memory, settle and burst benches | in CI | bench/long.toml, run by make long | a whole-circuit master period costs 100.5 CPU s on the extraction in the CI run of 88d0685 (180 to 235 s in earlier runs), so these rows take 20 minutes to over two hours a corner and CI would not end within its aim of 30 minutes. power (6 periods at tt) stays in CI |
| Biquad 1 floorplan | about 0.2 mm2 of MIM | one row of regions, each a device row under a channel of tracks under its capacitors, 5,651 by 261 um | a first cut that passes DRC and LVS. Every net has one Metal4 track, differential pairs side by side between shields tied to vss |
| Whole-circuit presets of memory and settle | every state of a slot at one level | each slot's state at the peak of its own full-scale in-band tone, scaled by the deck's level | the same level on every state drove ota c and ota d past full scale |

The whole-circuit benches and the clocks bench co-simulate slot_seq from its synthesised gate netlist on the kit's cell models, as planned (doc/notes/sequencer_cosimulation.md).

## 2. Coefficients

The biquad coefficients of equation 1a come from the pole pairs in the plan. U is set to 2 sin(w0 T / 2) so that both integrators swing alike at the pole, A = AU/U, J1 puts biquad 1's peak at 0 dB and J2 puts the cascade's peak at 0 dB. scripts/reference.tcl computes them and scripts/tests/test_reference.tcl checks the band edges of channels 12 and 23 against the plan.
