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
     - ``make topology`` (DC step and offset checks on transistors, written
       and not run yet, about 96 master periods), the whole-circuit settle
       run at tt (channel 12 and 23 updates match equation 1a), scripts test
       ``zero-at-dc``, the agreement row (not built yet)
   * - R2
     - From rest channel 12 needs about 400 master periods to settle, so
       tone and burst measured onset ringing
     - Misses a row
     - Every slot's B and D preset with .ic to the settled state of the
       difference equations (scripts/stimulus.tcl)
     - tone, long_burst
   * - R3
     - 150 whole-circuit periods took about 26 minutes against 10 minutes
       per bench
     - Misses a row
     - Preset benches of 8 to 41 periods, 1 pF unit capacitors. Measured
       cost is about 90 CPU seconds per master period, so burst, ringdown
       and psrr run by ``make long`` and not in CI
     - CPU time per master period in the README and in
       doc/notes/bench_cpu_time.md
   * - R4
     - OTA settling budget of 0.05% in 10 us left switched nodes at 0.1%
       only after 6.5 to 8.3 us at ss_cold
     - Costs margin
     - ota_fc settles to 0.1% in 4 us with channel 23's load and 3.75 uA of
       slew current per side
     - settle at ss_cold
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
     - range row (model, not built yet)
   * - R7
     - A clipped channel 12 left 83 mV on a shared summing node, handing
       25 fC to channel 23 and pulling the node to -0.17 V
     - Costs margin
     - rs shorts each OTA's outputs and ties its summing nodes to vcmi in
       the slot gap
     - memory (crosstalk_db, overload_db and summing_min_v)
   * - R8
     - seq_clk rose with the fall of we, so two slots' capacitors could be
       in parallel for 0.5 ns
     - Costs margin
     - seq_clk rises one full step after we falls, and the early window wee
       opens the summing side first
     - memory prints every boundary gap at every corner, clocks bench
   * - R9
     - The StrongARM precharges when strobe falls, so the crossing switches
       would both close or both open in p1
     - Blocks the rectifier
     - SR latch after the StrongARM, crossing switches gated by p1e with q
       or qb
     - threshold, long_burst
   * - R10
     - A shorted F left the output OTA's summing node up to 120 mV above
       vcmi
     - Costs margin
     - Output-side plates reset to vcmo and summing-side plates to vcmi, F
       and the sign stage's feedback capacitor to (vcmi, vcmo)
     - memory (summing_min_v), settle
