# CPU time of the whole-circuit benches

## 1. Failure

The plan sized the transistor benches at 5 to 15 CPU seconds per master period for the whole circuit. The runs took about 90 CPU seconds per master period at tt with eight runs sharing the eight cores (the CI run's power bench: 8 periods and the operating point in about 13 CPU minutes; an earlier run of it under heavier load took 19.6), and the biquad 1 deck (bench/biquad1.inc) was not much cheaper. At that rate the ten-frame burst (41 periods) costs about 70 CPU minutes a corner, the ring-down over 100 periods about 2 to 3 CPU hours a corner, and psrr's 16 seeds of 30 periods about 8 CPU hours.

## 2. Cause

The deck holds about 2,050 PSP transistors and 666 cap_cmim units, so one Newton iteration costs about 20 ms in the compiled PSP model. The timing section (clk_gen, four slot_drv and slot_seq on standard cells) holds more than half of the transistors and sets most of the time points, because every clock edge ripples through its delay taps, decoders and drivers. A transient of the timing section and bias alone needed about 6,000 Newton iterations per master period, and leaving out the four slot drivers cut its time by half.

## 3. Fix so far

CI runs the benches of 20 periods or fewer (tone, power, memory, settle, and the block benches). The rows function, resonance and psrr keep their benches, which run by make long as long_burst, long_ringdown and long_psrr, and the rows stay in signoff/pending until CI can afford them. The timing section can be made cheaper (custom slot drivers with fewer stages, fewer delay taps), which is the next step for these rows.
