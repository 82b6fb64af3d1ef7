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

Every figure below comes from a transistor-level run of the schematic netlists (no layout is drawn yet), with the command named in the last column. The limits are the specification's. Rows that are missed or not built are listed with their reasons in `signoff/pending`.

The following table gives each row's worst figure. "CI run" is `bash .ci/run` in a clean clone of commit 44920d6 (signoff sim outputs under build/signoff/hunvox/spec), "sim" is `signoff sim signoff/hunvox.toml BENCH --corner CORNER` on the commit named. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow) and ff_hot (1.32 V, 85 C, fast).

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_typical | >= 20 dB | not measured with the co-simulated sequencer and the 21-period deck; the earlier 13-period deck gave 61.7 dB on signed means, which review finding W9 set aside | tt | schematic | tone bench not run yet on this commit (about 45 CPU minutes) |
| power | <= 250 uW | not measured on this commit; 103.9 uW with the earlier timing section | tt | schematic | CI run at 44920d6 |
| threshold | <= 12 mV | 3.875 mV worst of 16 seeds (StrongARM offset 3.878 mV) | tt | schematic | CI run |
| settling | <= 6 us | not measured: at tt every node settled to 0.1% of its own final value within 3.00 us, but ota c's p2 value is -0.1845 V against -0.1880 V from equation 1a (1.9%, limit 1%), so the measure fails. At ff_hot the run check failed on the rectifier latch flipping at p1 (doc/notes/rectifier_latch_ff_hot.md), and ss_cold did not finish in 60 minutes | tt, ff_hot, ss_cold | schematic | sim settle tt, ff_hot, ss_cold |
| stability_diff | >= 60 deg | 84.0, 86.9, 82.5 deg | tt, ss_cold, ff_hot | schematic | CI run |
| stability_cm | >= 45 deg | 84.0, 77.0, 83.4 deg | tt, ss_cold, ff_hot | schematic | CI run |
| startup | <= 100 us | 59.2, 47.8, 59.2 us (1 us ramp); 0, 0.24, 0 us (1 ms ramp) | tt, ss_cold, ff_hot | schematic | CI run |
| logic_bench | 0 | 0 failures of 475 checks | RTL | Icarus | CI run |
| logic_reset | 0 | 0 unknown outputs in 1130 samples | RTL | Icarus | CI run |
| memory | <= -40 dB | not measured: the runs at channel 12 +-full scale left channel 23's four OTA outputs within 0.1 uV of each other (the print step of that run, below -134 dB), and the overload runs at twice full scale found no operating point | tt | schematic | sim memory tt |
| function | <= 5 % | not measured | all | schematic | burst (41 periods, about 80 CPU minutes a corner) not run yet on this commit |
| resonance | <= 2 % | not measured | all | schematic | long_ringdown stops at 84 us at tt, not run in CI |
| psrr | >= 36 dB | not measured | tt, 16 seeds | schematic (extracted wanted) | long_psrr not run |
| offset, range, agreement | model rows | not built | | model | |
| flow_drc, flow_setup, flow_hold | flow rows | not built | | | |

Every whole-circuit bench co-simulates the sequencer in Icarus and checks its own run: the slot bus, clear and the rectifier latch against their clocks, and every preset B and D after the first period (doc/notes/sequencer_cosimulation.md). A whole-circuit master period costs about 107 CPU seconds at tt with three to six other runs sharing the eight cores (6,574 Newton iterations, 1,346 accepted and 506 rejected time points a period, `signoff sim signoff/hunvox.toml cpu_whole --corner tt`), against a budget of 10 s on an idle core. Both looser solver settings tried stopped at a clock edge, so none is taken (doc/notes/bench_cpu_time.md).

`make run` draws the tone bench's rectified output and each slot's samples with gnuplot into `build/run/tone.png`. The earlier plot, drawn without axes, is withdrawn.

## 3. Use

Two commands serve a fresh machine, from the project's root. The first runs the whole front end at the typical corner on a settled 1365 Hz tone, prints the four slots' rectified outputs and writes `build/run/tone.png`. The second runs the tests, the same command that CI runs.

```
make run
make test
```

The project needs `signoff`, the sign-off command installed on the machine, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. It also needs ngspice, xschem, Yosys, Icarus Verilog, KLayout, Magic, Netgen, Python 3, gnuplot (Debian's gnuplot-nox) and Tcl 8.6 with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages that it uses and runs `make test`, which runs the Tcl tests and then `signoff run` on both configurations, signoff/hunvox.toml (the whole front end, kind models) and signoff/biquad1.toml (the drawn biquad 1, kind analog).

The following targets run what CI leaves out, and their results are recorded in doc/.

| Target | What it runs |
|---|---|
| make long | the function row's burst at tt, ss_cold and ff_hot (bench/long.toml) |
| make topology | the check of equation 1a on transistors (R1) at tt |
| make cpu | CPU seconds, Newton iterations and time points per master period of the block and whole-circuit decks at tt |
| make crossings | the block benches at the crossing corners, written to doc/crossings.md |

## 4. Tree

The repository holds one folder for each view, as listed in the following table.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols: ota_fc, cmfb_sc, bias_gen, clk_gen, slot_drv, sw_tg, sw_n, strongarm |
| layout | the KLayout script that draws biquad 1's core with the kit's PCells, its picture and the preparation of its extraction |
| spice | levels above the leaf cells: slot arrays, biquads, sign stage, top level |
| rtl | slot_seq in SystemVerilog with its self-checking bench and reset test, and the bench-only wrapper that starts its co-simulation in slot 3 |
| flow | synthesis of slot_seq to sg13g2 standard cells |
| bench | one ngspice deck for each row, the clock, drive, CPU and OTA benches, and the configurations of the runs outside CI (long.toml, crossings.toml) |
| scripts | Tcl measurements and references, with their tests in scripts/tests |
| tests | planted faults and the cases of the script tests |
| signoff | the locked limits, the two configurations and the pending list |
| doc | design review, architecture notes, the crossing-corner table, design notes and pictures |
