# Hunvox

Hunvox is the bandpass and rectifier front end of a cochlear-implant speech processor on IHP SG13G2. Four channel slots (channels 1, 12 and 23 of the Bark-spaced bank and a zero-input copy of channel 12) share one time-multiplexed pair of fully differential switched-capacitor biquads and one full-wave rectifier. The biquad is the one of Chang and Tong, "A micropower-compatible time-multiplexed SC speech spectrum analyzer design" (IEEE JSSC 28(1), 1993, section II, equation 1a). Its DC gain from each op-amp offset does not depend on capacitor ratios, so slots that share the OTAs differ only through their own switches and capacitors. Every device is sg13_lv on one supply of 1.08 to 1.32 V, from -20 to 85 C.

## 1. Block diagram

One master period of 23.99 us serves one slot, so each channel samples at 10.42 kHz.

```
            clk 41.68 kHz                 rst_n
                 |                          |
            +----v-----+  seq_clk     +-----v-----+  slot[3:0], clear
            | clk_gen  |------------->| slot_seq  |--------------+
            +----+-----+              +-----------+              |
   p1 p1e p2 p2e we wee rs strobe                                |
                 |            +------------------------+         |
                 +----------->| slot_drv x4 (per slot) |<--------+
                              +-----------+------------+
                                          | gated phases per slot
   vinp/vinn   +-----------------+   +----v------------+   +-------------+
  ------------>| biquad 1        |-->| biquad 2        |-->| sign_stage  |--> rectp/rectn
               | ota a (U, D)    |   | ota c (U, D)    |   | ota e       |
               | ota b (J,A,F,B) |   | ota d (J,A,F,B) |   +------^------+
               | 4 slot arrays   |   | 4 slot arrays   |          | q, qb
               +-----------------+   +--------+--------+   strongarm + SR latch
                                              +---------------^
   bias_gen: beta multiplier with start-up, cascode biases, vcmo, vcmi
```

The output OTA of each biquad (ota b, ota d) integrates on B and takes J, A and the damping F. The other OTA (ota a, ota c) integrates U alone on D and carries no damping, so its offset alone sets the slot's DC output. Only B and D hold a slot's state from one of its periods to the next.

## 2. Results

Biquad 1's core is drawn, passes DRC (every required rule) and LVS in signoff/biquad1.toml, and its extraction is the biquad 1 of every bench in signoff/hunvox.toml, the whole circuit included. Each figure below names its source and the run that made it, and the limits are the specification's. Rows that are missed or not built are listed with their reasons in `signoff/pending`, and datasheet figures are in doc/datasheet.rst.

In the following table "CI" is `bash .ci/run` in a clean clone of commit 88d0685 (section 2.3, every figure the same as in the runs of 73b3b1c and 0031ab2) with an empty HOME (figures from the run folders of build/signoff/hunvox), "long" is `make long`'s bench alone (`signoff sim bench/long.toml BENCH --corner CORNER -j 1`) on commit 2faee94, the same circuit, and "sim" is `signoff sim signoff/hunvox.toml BENCH --corner CORNER`. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow devices and passives) and ff_hot (1.32 V, 85 C, fast devices and passives). Rows with seeds give the worst of 16.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| offset | <= 6 mV | 0.202 mV | | | model, error charges from the extracted biquad 1 in the block deck with bench phase sources and a zero-state start, not measured with clk_gen and the slot drivers on transistors | CI |
| resonance | <= 2 % | 0.085 % | 0.079 % | 0.115 % | extracted biquad 1, block deck | CI |
| psrr | >= 36 dB | 50.73 dB | | | extracted biquad 1, block deck | CI |
| memory | <= -40 dB | -69.341 dB; overload at twice full scale -45.935 dB | not measured, because the bench's simulation found no operating point at its second level | -69.727 dB from the post's first two levels, run stopped in its overload levels | extracted biquad 1, whole circuit | long |
| threshold | <= 12 mV | 2.625 mV | | | schematic | CI |
| range | >= 60 dB | 68.79 dB | 68.76 dB | 68.03 dB | model (an estimate of noise) | CI |
| range_stretch | >= 66 dB | 68.79 dB | 68.76 dB | 68.03 dB | model (an estimate of noise) | CI |
| power | <= 250 uW | 118.62 uW | | | extracted biquad 1, whole circuit | CI |
| settling | <= 6 us | not met: every node settles in 5.59 us, but ota b, ota c and F1 end 1.2% off equation 1a (limit 1%) | not measured, because the bench's simulation found no operating point | not met: 5.95 us, but 1.6% off equation 1a | extracted biquad 1, whole circuit | long |
| function_typical | >= 20 dB | 44.700 dB, run check passed | | | extracted biquad 1, whole circuit | long |
| function | <= 5 % | 0.901 %, run check passed | not run | not run | extracted biquad 1, whole circuit | long |
| agreement | <= 2 % | 0.127 % | 0.097 % | 0.545 % | model against the block deck | CI |
| stability_diff | >= 60 deg | 87.5 deg | 88.3 deg | 87.2 deg | schematic | CI |
| stability_cm | >= 45 deg | 97.4 deg | 95.5 deg | 96.9 deg | schematic | CI |
| startup, 1 us ramp | <= 100 us | 21.5 us | 30.5 us | 14.1 us | schematic | CI |
| startup, 1 ms ramp | <= 100 us | 0 us | 0.28 us | 0 us | schematic | CI |
| logic_bench | 0 | 0 failures in 475 checks and 294 tagged samples | | | RTL around the model | CI |
| logic_reset | 0 | 0 unknown outputs | | | RTL | CI |
| flow_drc | 0 | 0 | | | routed slot_seq | CI |
| flow_setup | >= 0 ns | 5.752 ns | | | routed slot_seq, slow and fast, 5% derate | CI |
| flow_hold | >= 0 ns | 0.125 ns | | | routed slot_seq, slow and fast, 5% derate | CI |

The whole-circuit benches co-simulate the sequencer in Icarus from its synthesised netlist, and each post fails its run when the slot bus, clear or the rectifier latch changes without its clock, or when a preset B or D is more than 1% of full scale off after the first period (doc/notes/sequencer_cosimulation.md). Each prints every OTA's largest excursion beside its figure. The DRC count of the routed sequencer leaves out the kit's global density rules, which bound a whole die (doc/notes/flow_density.md).

### 2.1 CPU time

The CPU cost per master period at tt is given in the following table, from ngspice's own counts. No machine was wholly idle. The `make cpu` rows ran with one other simulation on the eight cores, and the others with more runs sharing them, which raises their figures. The CI run of 88d0685 took the same Newton iterations as earlier runs of the same circuit at about half the CPU time an iteration (9.8 ms against 17.8 ms in the power bench of the run of 73b3b1c).

| Deck | Budget (CPU s) | CPU s | Newton iterations | Run |
|---|---|---|---|---|
| biquad 1 block deck (bench/block.inc), schematic | 3 | 3.8 to 6.2 | 659 to 664 | sim psrr, 16 seeds |
| biquad 1 block deck, extraction | 3 | 6.8 to 11.1 | 1,020 to 1,142 | sim psrr on the extraction, 16 seeds |
| biquad 1 block deck, extraction | 3 | 9.67 | 1,064 | ringdown at tt in the CI run of bfbf3ca (`tclsh scripts/cpu.tcl` on its run folder), 100 periods |
| biquad 1 block deck, extraction, no summing-node tie | 3 | 10.65 | 1,507 | `make cpu` (cpu_block, 8 periods), one other simulation on the eight cores |
| biquad 1 block deck, extraction, no summing-node tie | 3 | 8.86 to 16.4 | 768 to 1,702 | ringdown at ss_cold, tt and ff_hot in the CI run of 0031ab2 (`tclsh scripts/cpu.tcl`), 100 periods, 8 to 12 runs on the eight cores |
| whole circuit (bench/frontend.inc), schematic, trtol 7 | 10 | 115 | 6,696 | `signoff sim bench/long.toml cpu_whole --corner tt`, 5 to 7 other runs |
| whole circuit, schematic, trtol 1 | 10 | 215 to 253 | 10,536 | sim power and tone at tt, 8 to 10 other runs |
| whole circuit, extraction, trtol 1 | 10 | 235 | 10,459 | power in the CI run of 3ef6176 |
| whole circuit, extraction, trtol 1 | 10 | 191 | 10,459 | power in the CI run of bfbf3ca, one or two other runs |
| whole circuit, extraction, trtol 1, no summing-node tie | 10 | 183.6 | 10,114 | `make cpu` (cpu_whole, 4 periods), one other simulation on the eight cores |
| whole circuit, extraction, trtol 1, no summing-node tie | 10 | 220 | 10,290 | power in the CI run of 0031ab2, 6 periods |
| whole circuit, extraction, trtol 1, no summing-node tie | 10 | 183 | 10,290 | power in the CI run of 73b3b1c, 6 periods, alone for most of its run |
| whole circuit, extraction, trtol 1 | 10 | 205.8 | 10,171 | `signoff sim bench/long.toml cpu_whole --corner tt -j 1`, 4 periods |
| whole circuit, extraction, trtol 1 | 10 | 292 | 10,752 | long tone, 21 periods |
| whole circuit, extraction, trtol 1, no summing-node tie | 10 | 199 | 10,290 | `signoff sim signoff/hunvox.toml power --corner tt -j 1`, 6 periods, 4 to 6 other runs |
| whole circuit, extraction, trtol 1, no summing-node tie | 10 | 232 | 10,740 | long tone, 21 periods, 4 to 12 other runs over its course |
| whole circuit with clk_gen replaced by timed sources (analysis copy) | 10 | 129.9 | 6,186 | copy of the cpu_whole deck, 4 periods |
| biquad 1 block deck, extraction, no summing-node tie | 3 | 3.07, 4.75, 6.19 (ss_cold, tt, ff_hot) | 768, 1,274, 1,702 | ringdown in the CI run of 88d0685 (`tclsh scripts/cpu.tcl`), 100 periods, seven other runs on the eight cores |
| whole circuit, extraction, trtol 1, no summing-node tie | 10 | 100.5 | 10,290 | power in the CI run of 88d0685, 6 periods, alone for its last 7 of 11 minutes |

The whole circuit misses its budget about tenfold (100.5 CPU s in the CI run of 88d0685), and the benches run at trtol 1, which holds the rectifier latch at some clock edges where trtol 7 let it jump (doc/notes/bench_cpu_time.md). Even with clk_gen replaced by ideal timed sources a period costs about 130 CPU s, so no redesign of the timing section reaches the budget (doc/notes/clk_gen.md, section 4). The rows on the whole circuit that take more than one bench of six periods therefore run by `make long` and not in CI: tone, memory, settle and burst. Power stays in CI, over the frame from the third of six periods, which a run of eight periods put within 0.04% of its second frame. Magic extracts biquad 1 (580 MIM units, 706 transistor fingers) in 44 to 48 s.

The CI run of commit 3674b8a, the first with tone, memory and settle out of CI, took 7,138 s from clone to verdict, with four to eight other simulations sharing the eight cores for most of it. Its hunvox configuration ended SIGNOFF OPEN (15 of 19 rows passed, the other four on the pending list) and biquad1 SIGNOFF OPEN (MIM.gR and the schematic judgement of the resonance row). Its critical path was the power bench, which starts after the offset, resonance, psrr and threshold rows and ran 46 minutes, followed by 17.5 minutes of planted faults. Biquad 1's own configuration now runs its resonance row at tt alone, because the hunvox configuration runs the same deck on the same extraction at all three corners. The run of commit bfbf3ca is given in section 2.3. Both are far beyond the specification's aim of 30 minutes.

### 2.2 Layout

Biquad 1's core is drawn by layout/biquad1.py with the kit's PCells as one row of regions, each a device row under a channel of Metal4 tracks under its capacitors. Each slot's B and D units and its A and U units are common-centroid columns with dummies at the array edges, the OTA pairs are interdigitated in ABBA order, and every differential pair of tracks runs between two shields tied to vss. The cell is 5,651 by 261 um. The picture below shows it cut into four strips.

![Biquad 1's core, in four strips from left to right](doc/img/biquad1_layout.png)

`make run` draws the tone bench's rectified output and each slot's samples with gnuplot into `build/run/tone.png`.

### 2.3 Continuous integration

The CI run of commit 88d0685 (`bash .ci/run` in a clean clone with an empty HOME, shared/ beside it) passed in 1,812 s, started at 15:38:59 UTC on a machine with no other simulation running. The Tcl suite gave 314 passed, 0 failed. signoff/hunvox.toml ended SIGNOFF OPEN with 15 of 19 rows passed and the other four (memory, settling, function_typical, function) on the pending list, its spec check taking 1,394 s and its three planted faults 346 s. signoff/biquad1.toml ended SIGNOFF OPEN with DRC open only on MIM.gR (28 s), LVS (34 s) and extraction (34 s) passed, its resonance row met on the extraction and judged as schematic (504 s), and its layout fault caught (34 s). The power bench ran from 13.5 to 24.4 minutes into the run (603 CPU s, 10,290 Newton iterations a period) and the planted faults after it to 30.2 minutes, so the two set the wall time, 12 s over the specification's aim of 30 minutes. Every row figure was the same as in the runs of commits 73b3b1c (3,302 s) and 0031ab2 (4,461 s, two to four other simulations sharing the machine). The run of bfbf3ca, with the summing-node ties and eight power periods, passed in 4,616 s.

## 3. Use

Two commands serve a fresh machine, from the project's root. The first runs the whole front end at the typical corner on a settled 1365 Hz tone, prints the four slots' rectified outputs and writes `build/run/tone.png`. The second runs the tests, the same command that CI runs.

```
make run
make test
```

The project needs `signoff`, the sign-off command installed on the machine, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. It also needs ngspice, xschem, Yosys, Icarus Verilog, KLayout, Magic, Netgen, OpenROAD with its flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3, gnuplot (Debian's gnuplot-nox) and Tcl 8.6 with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages that it uses and runs `make test`, which runs the Tcl tests and then `signoff run` on both configurations, signoff/hunvox.toml (the whole front end, kind models) and signoff/biquad1.toml (the drawn biquad 1, kind analog).

The following targets run what CI leaves out, and their results are recorded in doc/.

| Target | What it runs |
|---|---|
| make long | the whole-circuit rows too long for CI (bench/long.toml): tone at tt, and memory, settle and burst at tt, ss_cold and ff_hot |
| make topology | the check of equation 1a on transistors (R1) at tt |
| make cpu | CPU seconds, Newton iterations and time points per master period of the block and whole-circuit decks at tt |
| make crossings | the block benches at the crossing corners, written to doc/crossings.md |
| make model | the model's rows at tt, offset over its 16 seeds |
| make flow | slot_seq through the kit's stock OpenROAD flow into build/flow |
| make plots | the benches behind the datasheet's curves, and the curves in doc/img |

## 4. Tree

The repository holds one folder for each view, as listed in the following table.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols: ota_fc, cmfb_sc, bias_gen, clk_gen, slot_drv, sw_tg, sw_n, strongarm |
| layout | the KLayout script that draws biquad 1's core with the kit's PCells, its picture and the preparation of its extraction |
| spice | levels above the leaf cells: slot arrays, biquads, sign stage, top level |
| rtl | slot_seq in SystemVerilog with its self-checking bench around the model and its reset test, and the bench-only wrapper that starts its co-simulation in slot 3 |
| model | the real-number SystemVerilog model of both biquads and the rectifier, run in Icarus |
| flow | synthesis of slot_seq to sg13g2 standard cells for the transistor benches, and its run through the kit's OpenROAD flow (configuration, constraints, script) |
| bench | one ngspice deck for each row, the clock, drive, CPU and OTA benches, and the configurations of the runs outside CI (long.toml, crossings.toml) |
| scripts | Tcl measurements and references, with their tests in scripts/tests |
| tests | planted faults and the cases of the script tests |
| signoff | the locked limits, the two configurations and the pending list |
| doc | datasheet, design review, architecture notes, the crossing-corner table, design notes and pictures |
