.. ----------------------------------------------------------------------------
.. design_review.rst    Findings of the Hunvox design review
.. ----------------------------------------------------------------------------

=========================
Hunvox design review
=========================

1. Scope
========

The plan was reviewed against the specification before any circuit was
designed. Each reading worked concrete cases through the plan (headroom,
range, stability and start-up at the worst corner, the logic's sequences and
the CPU time of the longest run) and reported only faults that it could show
with a failing case. Every finding was fixed in the plan before design began,
and no limit of the specification was eased.

2. Findings
===========

The following table lists each finding with its failing case, its severity,
the fix and the test or run that covers it. A run named here is a bench of
``signoff/hunvox.toml`` unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - J and A loaded the integrating OTA and U the damped one, so the
       biquad was a resonant lowpass. Channel 12 passed DC at -47 dB and
       the DC output depended on J/A again.
     - Blocks the product
     - J, A and F load the output OTA (ota b, ota d) with B, U alone loads
       the D integrator (ota a, ota c)
     - ``make topology`` (DC step and offset checks on the extracted
       biquad 1, a 48-period lead-in and 192 fitted master periods), the
       whole-circuit settle run at tt (channel 12 and 23 updates within
       1.2% of equation 1a), scripts test ``zero-at-dc``, the agreement row. The rs
       tie of the summing nodes, which raised channel 1's offset gain, is
       removed, and the bench gives topology_failures = 0 at tt, ss_cold
       and ff_hot, with every slot at minus ota a's offset within 4.8%
       (doc/notes/topology_channel1.md)
   * - R2
     - From rest channel 12 needs about 400 master periods to settle, so
       tone and burst measured onset ringing
     - Misses a row
     - Every slot's B and D preset with .ic to the settled state of the
       difference equations (scripts/stimulus.tcl)
     - tone and burst at tt (``make long``): 44.700 dB and 0.901%, each
       from its preset with the run check passed
   * - R3
     - 150 whole-circuit periods took about 26 minutes against 10 minutes
       per bench
     - Misses a row
     - Preset benches of 8 to 41 periods, 1 pF unit capacitors. Measured
       cost was about 90 CPU seconds per master period. The review of the
       first circuit (W2, W3) took this further
     - CPU time per master period in the README and in
       doc/notes/bench_cpu_time.md
   * - R4
     - OTA settling budget of 0.05% in 10 us left switched nodes at 0.1%
       only after 6.5 to 8.3 us at ss_cold
     - Costs margin
     - ota_fc settles to 0.1% in 4 us with channel 23's load and 3.75 uA of
       slew current per side
     - ota_settle by ``signoff sim`` (3.57, 3.52 and 3.67 us at tt, ss_cold
       and ff_hot). settle at ss_cold (``make long``) finds no operating
       point on the design without the summing-node ties: partly covered
   * - R5
     - StrongARM sigma of 3 mV gave 6.1 to 8.2 mV worst of 16 seeds against
       a 6 mV budget
     - Costs margin
     - Input pair of 10 um2 or more for sigma 2 mV or less
     - threshold over 16 seeds, with each seed's StrongARM offset printed
   * - R6
     - Range budget left out OTA noise, 60.9 dB at equal OTA and switch
       noise
     - Costs margin
     - C_int 12 pF per side for channel 12 and the zero-input slot, OTA
       sampled noise at most half the switch kT/C
     - range and range_stretch rows (model, OTA noise from its .noise
       estimate printed beside the figure)
   * - R7
     - A clipped channel 12 left 83 mV on a shared summing node, handing
       25 fC to channel 23 and pulling the node to -0.17 V
     - Costs margin
     - rs shorts each OTA's outputs in the slot gap. The planned tie of
       the summing nodes to vcmi is left out, because it charged their
       capacitance by the OTA's offset in every window and made the offset
       gain depend on U (channel 1 at 1.33 times the offset on the
       schematic, 2.4 times on the extraction). A summing node now carries
       the OTA's error voltage of one slot into the next
     - memory at tt (``make long``): crosstalk -69.3 dB, overload at twice
       full scale -45.9 dB, least summing node 0.327 V
       (doc/notes/summing_node_start.md). -69.7 dB at ff_hot from the
       post's first two levels. At ss_cold not measured, because the
       bench's simulation found no operating point at its second level:
       partly covered
   * - R8
     - seq_clk rose with the fall of we, so two slots' capacitors could be
       in parallel for 0.5 ns
     - Costs margin
     - seq_clk rises one full step after we falls, and the early window wee
       opens the summing side first
     - clocks bench by ``signoff sim`` at tt, ss_cold and ff_hot (smallest
       step 26.1, 31.6 and 25.7 ns). ``signoff run`` skips it, because no
       row uses it
   * - R9
     - The StrongARM precharges when strobe falls, so the crossing switches
       would both close or both open in p1
     - Blocks the rectifier
     - SR latch after the StrongARM, crossing switches gated by p1e with q
       or qb
     - threshold, burst (``make long``)
   * - R10
     - A shorted F left the output OTA's summing node up to 120 mV above
       vcmi
     - Costs margin
     - Output-side plates reset to vcmo and summing-side plates to vcmi, F
       and the sign stage's feedback capacitor to (vcmi, vcmo)
     - memory (summing_min_v), settle

3. Review of the first circuit
==============================

The first whole circuit was reviewed by running it and its benches at
every corner and by recomputing its CPU cost. The following table lists
each finding with its failing case, its severity, the fix and the run or
test that covers it. A finding whose run has not completed is marked
uncovered, with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The standard-cell sequencer's flip-flops flipped inside the solver
       with seq_clk steady (ss_cold, 48.37 us), clearing every B and D
     - Blocks every whole-circuit row at ss_cold
     - slot_seq runs in Icarus through d_cosim, bridged at its ports with
       the cells' own edges. Every whole-circuit measurement fails when the
       slot bus or the rectifier latch changes without its clock
     - slot_seq in Icarus through d_cosim from its synthesised netlist on the
       kit's cell models (make cosim). scripts/runcheck.tcl in every
       whole-circuit post, tested on a record whose bus changes mid-period
       (scripts/tests/test_runcheck.tcl). The latch changes that failed the
       check were the solver's, and the whole-circuit decks run at trtol 1,
       which holds the latch. bench rectifier checks the latch through every
       phase edge at each corner
   * - W2
     - 45 to 53 CPU s per whole-circuit period and 33 s per biquad 1
       period on an idle core, ten times the estimate
     - Misses rows
     - Block deck with bench-driven slot phases, fewer clk_gen taps and
       slot_drv stages, co-simulated sequencer, solver settings kept only
       where outputs move by less than 0.1 mV
     - Block deck 729 Newton iterations and 3.1 to 5.2 CPU s per period with
       the cores shared (``make cpu``). Whole circuit 205.8 CPU s per period
       on the extraction at trtol 1 with the cores shared, and 129.9 s with
       clk_gen replaced by ideal timed sources, so neither fewer taps nor
       leaner drivers reach the budget (doc/notes/clk_gen.md): uncovered,
       listed in signoff/pending
   * - W3
     - ringdown, burst and psrr ran only by ``make long``, so sign-off had
       no figure for resonance, function or psrr
     - Misses rows
     - Every row's bench under the name in the limits, in ``signoff run``
     - ringdown, psrr and power run in ``signoff run``. tone, memory,
       settle and burst run by ``make long`` (bench/long.toml), because at
       the measured whole-circuit cost CI would not end in two hours:
       partly covered
   * - W4
     - settle and memory presets of 0.5 V on every state drove ota c and
       ota d past the rails, and settle still passed
     - Figure means something else
     - Presets from the settled state of a full-scale in-band tone, the
       overload case labelled
     - Presets from the settled state of each slot's own full-scale tone
       (scripts/stimulus.tcl, scripts/preset.tcl), the overload level
       labelled in every preset file, each OTA's largest excursion printed
       by every whole-circuit post
   * - W5
     - psrr started every slot at zero, so offsets settling from the start
       read 26 to 32 dB with no supply step at all
     - Figure means something else
     - Each seed runs with and without the step, and the figure comes from
       their difference sample by sample
     - psrr runs each seed with and without the step in one process
       (scripts/psrr.tcl, scripts/tests/test_psrr.tcl). Every seed runs to
       its end since the CMFB control nodes start at their settled level.
       49.92 dB worst of 16 seeds at tt on the extracted biquad 1
   * - W6
     - A node that never moves settled in 0 us, so the collapsed ss_cold
       run gave ota d 0.023 us
     - Test cannot fail
     - Each node settles to 0.1% of its own final value, the final value is
       held to equation 1a within 1%, and a node that should move by 0.1 V
       or more and does not fails
     - scripts/settle.tcl with tests of a dead node, a railed node and a
       swapped edge. The tt run fails it on ota c's final value (1.9% off
       equation 1a), which is the OTA's finite gain (W15)
   * - W7
     - The OTA tail current fell to 5.07 uA at ss_cold (2.5 uA of slew
       current per side), with 24 to 28 mV of Vds above Vdsat in the sinks
     - Costs margin
     - bias_gen holds the current at ss_cold, with 50 mV of saturation
       margin at every corner
     - Tail current 9.28, 9.28 and 9.20 uA at tt, ss_cold and ff_hot, source
       and sink margins 59 mV or more (stability bench). Crossings of fast
       transistors with slow passives give 6.9 uA, listed in
       signoff/pending
   * - W8
     - Most measurement procedures had no test, and four deliberate slips
       left the suite passing
     - Tests cannot fail
     - Known-answer, factor-of-2, swapped-edge and missing-input tests for
       every procedure
     - Tests for every measurement procedure in scripts/tests (306 tests in
       scripts/tests/all.tcl, with the flow script's)
   * - W9
     - The tone figure took the other slots' mean signed sample, so offsets
       set it
     - Figure means something else
     - Each slot's level is its mean rectified amplitude, printed beside its
       reference value
     - post.tcl tone takes each slot's mean rectified amplitude beside its
       reference value (scripts/tests/test_tone.tcl)
   * - W10
     - R1, R4, R7 and R10 were covered by runs that never finished
     - Rows open without being shown
     - topology, memory and settle run to their end at every corner asked
     - topology runs to its end at tt, ss_cold and ff_hot on the
       extraction with no failure (doc/notes/topology_channel1.md). On the
       design without the summing-node ties, memory and settle ran to their
       end at tt by ``make long``'s benches (doc/notes/summing_node_start.md).
       At ff_hot settle ran to its end and memory printed its figure
       before it was stopped. At ss_cold neither is measured, because
       their simulations found no operating point (settle, and memory's
       second level): uncovered
   * - W11
     - Channel 1's U2 (2.05 pF) moves its DC output 4.8 times as far as
       channel 12's for the same error charge
     - Costs offset margin
     - None yet. U2 stays swing-scaled, and B2, D2 and U2 grow together if
       the offset row nears its budget
     - The offset row (model, error charges from the extracted biquad 1):
       0.202 mV worst of 16 seeds at tt (CI run of 88d0685) against the
       6 mV limit, with channel 1's own error charge
   * - W12
     - ``make run`` took 12 min 18 s and its PNG had no axes or units
     - Costs the user
     - Whole-circuit CPU budget, gnuplot plots with axes, units and a title
     - gnuplot plots with axes, units and a title (``make run``). ``make run``
       costs about 102 CPU minutes (the 21-period tone on the extraction):
       uncovered
   * - W13
     - A co-simulated sequencer starts unknown, and a reset empties every
       preset
     - Blocks the product
     - A bench-only wrapper resets and clocks the sequencer in zero time,
       and every preset bench fails when a B or D is more than 1% off its
       preset after the first period
     - rtl/slot_seq_preset.sv and the 1% preset check of scripts/preset.tcl
       in every preset bench (scripts/tests/test_preset.tcl)
   * - W14
     - The CPU budgets did not add up to the CI time (131 CPU minutes, not
       110)
     - Misses rows
     - A CI ledger per bench at 10 s per whole period and 3 s per block
       period
     - The CPU table of the README and CI wall time at each landing. The
       whole-circuit budget is not met, so burst is outside CI
   * - W15
     - The first OTA's 61 dB moved f0 by -0.16% and Q by -3%, about 5.3%
       of burst error before any other error
     - Misses a row at every corner
     - ota_fc gain of 70 dB or more over the full swing, or capacitor
       ratios predistorted for the measured gain. Settling judged against
       the node's own final value
     - ota_fc gives 66.3 to 66.9 dB at the centre of the swing (bench
       ota_gain, stability.gain_min_db). f0 of channel 12's biquad 1 is
       0.08 to 0.12% off its design value (ringdown), and burst at tt gives
       0.901% error against 5% (``make long``). Gain and predistortion:
       uncovered
   * - W16
     - The OTA's sampled noise was 1.5 to 1.8 times the switch kT/C against
       a budget of 0.5, leaving 58.6 dB at 1.08 V and 85 C
     - Misses the range row
     - More of the current in the input pair, less gm in the sinks and
       sources, C_int sized with current and power
     - bench ota_noise gives 0.47 to 0.48 of the switch kT/C at tt, ss_cold,
       ff_hot and at 1.08 V, 85 C (an estimate from .noise), with 13 pF on
       each OTA output
   * - W17
     - Growing channel 1's U2 alone drives ota c to five times its swing,
       and no bench drives channel 1
     - Misses channel 1's function
     - U2 stays swing-scaled, and the preset generator fails any OTA that a
       slot's own full-scale tone drives past full scale
     - The preset generator fails any OTA over its 0.6 V swing for every
       slot's own full-scale tone (scripts/tests/test_stimulus.tcl). Channel
       1's U2 grown alone gives 2.73 V and fails
   * - W18
     - The stability margins were taken about a transient operating point
       after every DC method failed
     - Figure means something else
     - Every plate of the frozen phase gets a DC path or a nodeset, and the
       bench prints each OTA's output common mode and tail current
     - The stability bench solves a true operating point at every corner and
       prints each OTA's output common mode and tail current, failing when
       they are off their settled levels
