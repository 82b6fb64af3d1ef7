# Hunvox real-number model

hunvox_model.sv is a real-number SystemVerilog model of both biquads and the full-wave rectifier, run in Icarus (`iverilog -g2012`). It serves one slot a master period, as the chip does, and holds each slot's state as the voltage across its own D and B capacitors. Every number it uses comes from a parameter file that the model's benches write from transistor runs at the corner and seed of the run, so the model holds no design value of its own.

The model is split into a core and a top module, as listed in the following table, so that a testbench can instantiate the core and serve its slots itself.

| File | Module | Contents |
|---|---|---|
| hunvox_model.sv | hunvox_model | state of every slot, parameter file reader, tasks serve, rectify and clear_state, no process of its own |
| hunvox_run.sv | hunvox_run | stimulus reader and the run of the model's benches (+params, +stimulus, +out, +only), slot m mod 4 in period m |

scripts/model.tcl compiles both files with hunvox_run as the root. The slot sequencer's testbench (rtl/slot_seq_tb.sv, `make logic`) compiles the core alone, serves it from slot_seq's slot bus and checks the tags of its rectified samples, with the test values of tests/cases/slot_seq_params.txt.

## 1. Equations

Each integrator of each slot follows equation 1a of Chang and Tong, "A micropower-compatible time-multiplexed SC speech spectrum analyzer design" (section II), written as charge conservation at the OTA's summing node. With w the voltage across the integrating capacitor, y the OTA's output, e the summing node, x the voltage on each input capacitor's far plate and k that capacitor over the integrating one, a period gives

    (1 + F) w_new = w_old + error + noise - sum(k x) + sum(k) e
    y = w_new + e,   e = -(g(y) + offset)

where g is the OTA's inverse transfer curve and F is zero for the undamped D integrators. The model solves the second line for y on the tabulated curve, so finite gain and clipping follow the transistors, and a clipped OTA stays at the end of its curve while e takes up the charge. With an ideal OTA and no errors this is exactly the Tcl reference of the difference equations (scripts/reference.tcl), which a test checks. The phases of one period are served in this order:

1. biquad 2, p1: ota d integrates A2 from ota c and J2 from ota b's output held from the slot's previous period, damped by F2
2. biquad 2, p2: ota c integrates U2 from ota d
3. biquad 1, p1: ota a integrates U1 from ota b's held output
4. biquad 1, p2: ota b integrates A1 from ota a and J1 from the input sample, damped by F1

Each phase ends short of its new state by the settling share. The rectifier gives the magnitude of ota d's held output one period later, with the sign decided on that same output, as the sign stage does at gain 1.

## 2. Parameters

The parameter file is plain text, one keyword a line, as listed in the following table. A line opened by # is a comment.

| Keyword | Values | Source |
|---|---|---|
| curve | least and largest output, point count, then the OTA input for each even output step | bench ota_gain (DC sweep of ota_fc with bias_gen), centred on zero |
| slot | slot, biquad, integrating capacitor (pF), U, A, F and J over it, error on D and on B (V a period) | capacitors read from spice/slot_arrays.spice by scripts/capacitors.tcl, errors from the zero-input block run |
| offset | input offsets of ota a, b, c and d (V) | ota a and ota b from the block run's summing nodes, reused for ota c and ota d |
| noise | temperature (K), kT/C on or off, OTA share of kT/C, seed | corner temperature, bench ota_noise |
| settle | share of a step left at the end of a slot's p1 | bench ota_settle's time to 0.1%, single pole |
| state | slot and its four integrator voltages (optional) | first sample of a transistor run |

The error of each slot is the part of its period that the charge equations do not explain, computed from the block deck's own samples of the slot's plates and summing nodes at the end of the slot's period (bench/model_charges.sp, 12.5 master periods with no input). It gathers charge injection, clock feedthrough and the parasitic paths of the slot's own switches. The block deck holds biquad 1 only, so each slot's error charge measured there is put on biquad 2's capacitors as well.

Noise is an estimate, because ngspice has no periodic noise analysis. Every switched capacitor of a slot adds its sampled kT/C on both sides, 4kT k/C on the differential output per period, and the OTA adds the share of that which bench ota_noise gives from .noise.

## 3. Figures

Three command benches of signoff/hunvox.toml run the model, each through its own script, which runs the transistor benches, writes the parameter file and prints the figure.

| Bench | Script | Transistor runs | Figure |
|---|---|---|---|
| agreement | scripts/agreement.tcl | ota_gain, ota_settle, model_charges, model_ring (channel 12 released from full scale, 100 master periods) | largest difference between the model and the transistors over the peak, channel 12's biquad 1 output at the end of its periods |
| offset | scripts/offset.tcl | ota_gain, ota_settle, model_charges | largest less least DC of the four slots' bandpass outputs after 600 samples of each slot |
| range | scripts/range.tcl | ota_gain, ota_settle, ota_noise | 1% THD swing of channel 12's bandpass output over its noise from 1300 to 1430 Hz, with the kT/C and OTA parts printed beside it |

The 1% THD point is found by bisection on the input amplitude of a tone at 1363.6 Hz (bin 67 of 512 slot samples), judged on the worst of the four OTAs with harmonics 2 to 7 folded into the first Nyquist zone. The noise is the band's share of a 16,384-sample record of ota d with no input.

`make model` runs the three benches at tt, the offset over its 16 seeds.

## 4. Results

The following table gives the model's figures from `bash .ci/run` in a clean clone of commit 88d0685, the run of the datasheet, with the offset over 16 seeds at tt. The same figures came from the run of 73b3b1c. The limits are the specification's. CPU seconds are ngspice's own counts for the transistor runs of one corner or seed, taken with other CI runs sharing the cores.

| Row | Limit | tt | ss_cold | ff_hot | CPU s |
|---|---|---|---|---|---|
| agreement | <= 2 % | 0.127 % | 0.097 % | 0.545 % | 176 to 197 |
| offset | <= 6 mV | 0.202 mV worst of 16 seeds (0.054 to 0.202) | | | 43 to 64 a seed |
| range | >= 60 dB | 68.79 dB | 68.76 dB | 68.03 dB | 3.0 to 3.2 |
| range_stretch | >= 66 dB | 68.79 dB | 68.76 dB | 68.03 dB | |

The range figure's parts are given in the following table. The swing is the bandpass output's rms at the input level where the worst OTA reaches 1% THD, and the noise is an estimate.

| Corner | Swing (mV rms) | kT/C (uV rms) | OTA (uV rms) | OTA share | Noise (uV rms) |
|---|---|---|---|---|---|
| tt | 582.9 | 174.6 | 119.9 | 0.471 | 211.8 |
| ss_cold | 534.3 | 160.4 | 110.6 | 0.475 | 194.8 |
| ff_hot | 583.6 | 190.6 | 131.6 | 0.476 | 231.7 |

The swing is 0.82 V peak differential at tt, past the design's full scale of 0.5 V, because on the transfer curve alone the loop holds its distortion below 1% until an OTA nears the end of its curve. The curve of bench ota_gain holds the common mode with an ideal loop, so the swing leaves out any distortion of the switches and of cmfb_sc.

The offset's error charges come from the extracted biquad 1 in the block deck, with bench phase sources through the slot drivers' output resistance and every slot started from zero state. The offset with clk_gen and the slot drivers on transistors is not measured. The offsets of ota c and ota d are taken from ota a and ota b, and biquad 2's error charges from biquad 1's, because biquad 2 is not drawn. With channel 12's damping capacitor wired to its own side (tests/faults/slot12_damping_side.patch) the agreement bench gave 44.9% at tt.

At the crossings of bench/crossings.toml (`signoff sim bench/crossings.toml range --corner tt_hot_lv,ff_hot_lv -j 1`), tt at 1.08 V and 85 C gave 65.80 dB (swing 451.4 mV rms, noise 231.4 uV rms), short of the stretch row. At ff_hot_lv the range bench stopped, because bench ota_gain's own measures of the gain at +-0.6 V fail where the OTA does not reach that swing.
