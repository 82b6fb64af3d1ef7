.. ----------------------------------------------------------------------------
.. datasheet.rst    Hunvox bandpass and rectifier front end datasheet
.. ----------------------------------------------------------------------------

==========================================================
Hunvox: time-multiplexed bandpass and rectifier front end
==========================================================

1. Description
==============

Hunvox is the bandpass and full-wave rectifier section of a cochlear-implant
speech processor on IHP SG13G2, built from sg13_lv devices on one supply of
1.08 to 1.32 V and specified from -20 to 85 C. Four channel slots share one
pair of cascaded, fully differential switched-capacitor biquads and one
rectifier. The slots carry channels 1, 12 and 23 of the Bark-spaced bank
(250/100, 1365/130 and 3894/370 Hz) and a zero-input copy of channel 12,
whose output gives the common offset.

The biquad is the one of Chang and Tong, "A micropower-compatible
time-multiplexed SC speech spectrum analyzer design" (section II, equation
1a). The DC gain from the offset of each of its op-amps to its output does
not depend on capacitor ratios, so slots that share the OTAs differ only
through their own switches and capacitors, and the shared OTAs' offsets give
every slot the same output offset. This difference offset between channels is
the main figure of the design.

In normal operation the bench supplies a 41.68 kHz master clock and a
differential input band-limited below 5 kHz. One slot is served in each
master period of 23.99 us, so each channel samples at 10.42 kHz. The
rectified sample of the slot served in one period appears on rectp and rectn
at the end of p1 of the next period, tagged by out_slot and out_valid.

2. Blocks
=========

The front end contains the blocks in the following table. Leaf cells are
xschem schematics, and the levels above them are SPICE.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - bias_gen
     - Beta multiplier in weak inversion with start-up, cascode biases, vcmo
       at vdd/2 and vcmi near 0.3 V
   * - clk_gen
     - Non-overlapping phases p1, p1e, p2, p2e, the slot windows we and wee,
       the reset rs, the comparator strobe and seq_clk, in a fixed boundary
       order made from delayed copies of clk
   * - slot_seq
     - SystemVerilog sequencer of the one-hot slot bus, clear and the output
       tags, synthesised to sg13g2 standard cells
   * - slot_drv
     - One per slot, gating the phases with the slot bit
   * - biquad 1, biquad 2
     - Two ota_fc with cmfb_sc each, the four slots' cap_cmim arrays and
       switches, and the rs switches that short each OTA's outputs between slots
   * - strongarm
     - StrongARM comparator with an SR latch, deciding the sign of biquad
       2's output at each strobe
   * - sign_stage
     - Switched-capacitor stage of gain 1 whose crossing switches, steered
       by the latch, give the full-wave rectified sample

3. Ports
========

The top-level ports behave as in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Behaviour
   * - vdd, vss
     - Supply, 1.08 to 1.32 V
   * - clk
     - Master clock, 41.68 kHz, 50% duty cycle
   * - rst_n
     - Asynchronous reset, active low. While it is low, clear zeroes every B
       and D and out_valid is low
   * - vinp, vinn
     - Differential input, common mode vdd/2 within 0.1 V, band-limited
       below 5 kHz
   * - rectp, rectn
     - Rectified sample of the slot served in the previous period, valid at
       the end of p1, reset to vcmo during p2
   * - out_slot[1:0]
     - Slot of the sample on rectp and rectn (0 is channel 1, 1 is channel
       12, 2 is channel 23, 3 is the zero-input slot)
   * - out_valid
     - High while rectp and rectn carry a sample, low in the first period
       after reset

4. Timing
=========

Phase p1 is the high half of clk and p2 the low half, each shortened by the
non-overlap delay. Within a period both biquads update once, as given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 8 31 31 30

   * - Phase
     - Biquad 1
     - Biquad 2
     - Rectifier
   * - p1
     - ota a integrates U1 from ota b's held output, J1 samples the input
     - ota d integrates J2 and A2, damped by F2
     - the sign stage transfers the previous slot's sample, crossed or not
   * - p2
     - ota b integrates J1 and A1, damped by F1
     - ota c integrates U2 from ota d's new output
     - the sign stage samples ota d's new output

At each slot boundary clk_gen keeps the order of the following table, with at
least 20 ns between steps at every corner.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Event
   * - 1
     - p2e and then p2 fall, ending slot k
   * - 2
     - strobe rises, and the StrongARM decides on ota d's held output
   * - 3
     - wee and then we fall, releasing slot k's B and D on the summing side
       first
   * - 4
     - rs rises and shorts each OTA's outputs, emptying the charge left on them
   * - 5
     - seq_clk rises, and slot_seq advances the slot bus
   * - 6
     - rs falls, we rises for slot k+1, then p1 rises

5. Characteristics
==================

Each row of the specification is given in the following table with its
limit, its figure at each corner and its source. Corners are tt (1.2 V, 27
C), ss_cold (1.08 V, -20 C, slow devices and passives) and ff_hot (1.32 V, 85
C, fast devices and passives). Rows with samples give the worst of 16 fixed
mismatch seeds. The runs are listed in section 5.1.

.. list-table::
   :header-rows: 1
   :widths: 20 10 13 13 13 17 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - Difference offset
     - 6 mV
     - 0.202 mV
     - 
     - 
     - model, error charges from the block deck with bench phase sources
       and a zero-state start, not measured with clk_gen and the slot
       drivers on transistors
     - CI
   * - Resonance, channel 12
     - 2 %
     - 0.085 %
     - 0.079 %
     - 0.115 %
     - extracted
     - CI
   * - Supply rejection
     - 36 dB
     - 50.73 dB
     - 
     - 
     - extracted
     - CI
   * - Inter-slot memory
     - -40 dB
     - -69.3 dB
     - not measured, because the bench's simulation found no operating
       point at its second level
     - -69.7 dB
     - extracted
     - long memory
   * - Rectifier threshold
     - 12 mV
     - 2.625 mV
     - 
     - 
     - schematic
     - CI
   * - Dynamic range (estimate)
     - 60 dB
     - 68.79 dB
     - 68.76 dB
     - 68.03 dB
     - model
     - CI
   * - Power
     - 250 uW
     - 118.62 uW
     - 
     - 
     - extracted
     - CI
   * - Switch settling
     - 6 us
     - not met (1.2 % off equation 1a)
     - not measured, because the bench's simulation found no operating point
     - not met (1.6 % off equation 1a)
     - extracted
     - long settle
   * - Function, typical
     - 20 dB
     - 44.700 dB
     - 
     - 
     - extracted
     - long tone
   * - Function
     - 5 %
     - 0.901 %
     - not run
     - not run
     - extracted
     - long burst
   * - Model agreement
     - 2 %
     - 0.127 %
     - 0.097 %
     - 0.545 %
     - model
     - CI
   * - Phase margin, differential
     - 60 deg
     - 87.5 deg
     - 88.3 deg
     - 87.2 deg
     - schematic
     - CI
   * - Phase margin, common mode
     - 45 deg
     - 97.4 deg
     - 95.5 deg
     - 96.9 deg
     - schematic
     - CI
   * - Start-up, 1 us ramp
     - 100 us
     - 21.5 us
     - 30.5 us
     - 14.1 us
     - schematic
     - CI
   * - Start-up, 1 ms ramp
     - 100 us
     - 0 us
     - 0.28 us
     - 0 us
     - schematic
     - CI
   * - Sequencer bench failures
     - 0
     - 0
     - 
     - 
     - RTL and model
     - CI
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - RTL
     - CI
   * - Routed sequencer violations
     - 0
     - 0
     - 
     - 
     - routed
     - CI
   * - Setup slack, slow and fast
     - 0 ns
     - 5.752 ns
     - 
     - 
     - routed
     - CI
   * - Hold slack, slow and fast
     - 0 ns
     - 0.125 ns
     - 
     - 
     - routed
     - CI

5.1 Runs
--------

The runs named in the table are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Run
     - Command
   * - CI
     - ``bash .ci/run`` in a clean clone of commit 88d0685, figures from
       the run folders of build/signoff/hunvox (the same in the runs of
       73b3b1c and 0031ab2)
   * - CI of 3ef6176
     - the same on an earlier commit, with the summing-node ties and the
       tone, memory and settle benches still in CI
   * - long NAME
     - ``signoff sim bench/long.toml NAME --corner tt -j 1`` on commit
       2faee94, the same circuit
   * - biquad1
     - ``signoff run signoff/biquad1.toml``, on biquad 1's extraction
   * - sim NAME
     - ``signoff sim signoff/hunvox.toml NAME --corner tt``

5.2 Curves
----------

The model's bandpass gain of each slot at tt is shown below. Each point is
the settled amplitude of ota d's output on a 50 mV sine input, from the
model with the parameters of the offset bench's first seed, because .ac says
nothing true about a clocked filter. Slots 1 and 3 both carry channel 12 and
lie on one curve.

.. image:: img/slot_response.png
   :alt: Bandpass gain of the four slots against input frequency

Channel 12's ring-down on the transistors of biquad 1 at tt is shown below,
with the slot's samples from which the resonance row is fitted.

.. image:: img/ringdown.png
   :alt: Channel 12 ring-down on transistors

The rectifier's transfer at tt (bench rectifier, sign stage and StrongARM on
bench phases) and one seed's threshold search (bench threshold) are shown
below.

.. image:: img/rectifier_transfer.png
   :alt: Rectified output against the held input

.. image:: img/threshold_search.png
   :alt: Threshold bisection of one seed

The difference offset of each of the 16 mismatch seeds at tt, from the model
with error charges measured on the extracted biquad 1 in the block deck (bench
phase sources through the slot drivers' output resistance, every slot started
from zero state), is shown below against its 6 mV limit. The offset with
clk_gen and the slot drivers on transistors is not measured.

.. image:: img/offset_seeds.png
   :alt: Difference offset of each seed

The curves are drawn by ``make plots`` from runs at tt, and the PNGs are
generated files.

5.3 Open rows
-------------

A row that is not met, not measured or not built stands in signoff/pending
with its best figure and its reason. Switch settling misses because ota c
ends 1.2% off equation 1a against the 1% that its measure holds, the OTA's
finite gain. A whole-circuit master period costs 100.5 CPU s at tt on the
extraction in the CI run of 88d0685, and 183 to 292 s in earlier runs, where
an iteration cost two to three times as much, against a budget of 10 s, so
the tone, memory, settle and burst benches run by ``make long`` and their
rows stand open in CI. With the default time-step control the whole circuit
stopped at clock edges or let the rectifier latch change state within one
step. The attempts are recorded in the project's notes on bench CPU time,
clk_gen and whole-circuit convergence.

The summing nodes are not tied to vcmi between slots, as the plan had
them, because the tie charged their capacitance by the OTA's offset in
every window and moved channel 1 by 1.24 to 1.33 times ota a's offset on
the schematic. Without it every slot moves by minus ota a's offset within
4.8% at tt, ss_cold and ff_hot on the extraction (the topology bench of
``make topology``). A summing node now carries the OTA's error voltage
into the next slot, which sets the inter-slot memory (-69.3 dB at tt) and
the overload case (-45.9 dB at twice full scale). The whole-circuit
benches start the summing nodes at vcmi's level, since they have no DC
path (project notes on channel 1 in the topology check and on the
summing-node start).

6. Verification cost
====================

The CPU cost of the benches per master period at tt is given in the
following table, from ngspice's own counts with other runs sharing the
machine's eight cores.

.. list-table::
   :header-rows: 1
   :widths: 36 12 14 20 18

   * - Deck
     - Budget (CPU s)
     - CPU s
     - Newton iterations
     - Run
   * - Biquad 1 block deck, schematic
     - 3
     - 3.1 to 5.2
     - 729
     - ``make cpu``
   * - Biquad 1 block deck, extraction
     - 3
     - 9.67
     - 1,064
     - ringdown at tt in the CI of bfbf3ca, with the summing-node ties
   * - Biquad 1 block deck, extraction
     - 3
     - 10.65
     - 1,507
     - ``make cpu``, one other simulation on the cores
   * - Rectifier deck
     -
     - 2.4 to 2.7
     -
     - sim rectifier, three corners
   * - Whole circuit, trtol 7
     - 10
     - 115
     - 6,696
     - ``signoff sim bench/long.toml cpu_whole``
   * - Whole circuit, trtol 1
     - 10
     - 192
     - 10,644
     - copy of the cpu_whole deck, 97 us
   * - Whole circuit, extraction, trtol 1
     - 10
     - 235
     - 10,459
     - power in the CI of 3ef6176
   * - Whole circuit, extraction, trtol 1
     - 10
     - 205.8
     - 10,171
     - ``signoff sim bench/long.toml cpu_whole``
   * - Whole circuit, extraction, trtol 1
     - 10
     - 292
     - 10,752
     - long tone on commit 3674b8a, 21 periods
   * - Whole circuit, extraction, trtol 1, no summing-node tie
     - 10
     - 183.6
     - 10,114
     - ``make cpu``, one other simulation on the cores
   * - Whole circuit, extraction, trtol 1, no summing-node tie
     - 10
     - 220
     - 10,290
     - power in the CI of 0031ab2, 6 periods
   * - Whole circuit, extraction, trtol 1, no summing-node tie
     - 10
     - 232
     - 10,740
     - long tone, 21 periods
   * - Biquad 1 block deck, extraction, no summing-node tie
     - 3
     - 3.07 to 6.19
     - 768 to 1,702
     - ringdown at ss_cold, tt and ff_hot in the CI of 88d0685
   * - Whole circuit, extraction, trtol 1, no summing-node tie
     - 10
     - 100.5
     - 10,290
     - power in the CI of 88d0685, 6 periods

7. Changes from the 1993 design
===============================

The 1993 design was built in a 5 um CMOS process on a +-2.5 V supply. Hunvox
keeps its biquad, its time multiplexing and its rectifier principle, and
changes what the process and the supply demand, as listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Item
     - 1993 design
     - Hunvox
     - Reason
   * - Supply and swing
     - +-2.5 V, peak signals of 0.5 to 1.5 V
     - one supply of 1.08 to 1.32 V, full scale near 0.35 Vrms differential
     - the processor's digital supply. A fully differential signal path
       doubles the swing that one side can give
   * - Capacitors
     - unit of 0.4 pF (A, J, F, B) and 1.2 pF (D, U)
     - unit cap_cmim of 1 pF, integrating capacitors near 12 pF per side for
       channel 12
     - kT/C noise must stay 60 dB below a full scale that is several times
       smaller, so the capacitors grow with the square of the lost swing
   * - Amplifier
     - single-ended op-amp with dynamic biasing
     - fully differential folded-cascode OTA with a PMOS input pair and 13 pF
       of load on each output
     - headroom at 1.08 V for the input common mode near 0.3 V, and a
       narrower noise bandwidth for the sampled OTA noise
   * - Common mode
     - analog ground
     - switched-capacitor common-mode feedback on every OTA
     - no static current, and no resistive load on the integrators
   * - Rectifier
     - comparator with autozero steering a biphasic SC rectifier
     - StrongARM comparator with SR latch steering a switched-capacitor sign
       stage
     - a dynamic comparator draws no static current and decides within one
       boundary step
   * - Sequencer
     - clock signals from the clock generator
     - one-hot slot bus from synthesised SystemVerilog, gating each slot's
       phases in its own driver
     - no slot switch can glitch, because every slot switch is gated by its
       slot bit and a phase

8. Layout
=========

Biquad 1's core is drawn by a KLayout Python script with the kit's PCells as
one row of regions, each a device row under a channel of Metal4 tracks under
its capacitors. Each slot's B and D units and its A and U units are
common-centroid columns with dummies at the array edges, and the OTA input
pairs are interdigitated. The cell is 5,651 by 261 um. It passes every
required rule of the kit's DRC and matches its schematic in LVS (706
transistor fingers, 64 ports). The kit's recommended MIM density rule for a
whole chip is exceeded, because the core holds 395,198 um2 of MIM.

.. image:: img/biquad1_layout.png
   :alt: Biquad 1's core in four strips
