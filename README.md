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

RESULTS_TABLE

## 3. Use

Two commands serve a fresh machine, from the project's root. The first runs the whole front end at the typical corner on a settled 1365 Hz tone, prints the four slots' rectified outputs and writes `build/run/tone.png`. The second runs the tests, the same command that CI runs.

```
make run
make test
```

The project needs `signoff`, the sign-off command installed on the machine, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. It also needs ngspice, xschem, Yosys, Icarus Verilog and Tcl 8.6 with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages that it uses and runs `make test`.

## 4. Tree

The repository holds one folder for each view, as listed in the following table.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols: ota_fc, cmfb_sc, bias_gen, clk_gen, slot_drv, sw_tg, sw_n, strongarm |
| spice | levels above the leaf cells: slot arrays, biquads, sign stage, top level |
| rtl | slot_seq in SystemVerilog with its self-checking bench and reset test |
| flow | synthesis of slot_seq to sg13g2 standard cells |
| bench | one ngspice deck for each row, and the clock bench |
| scripts | Tcl measurements and references, with their tests in scripts/tests |
| tests | planted faults |
| signoff | the locked limits, the configuration and the pending list |
| doc | design review, design notes and plots |
