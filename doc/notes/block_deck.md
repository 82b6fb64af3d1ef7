# Biquad 1 block deck

## 1. Design

bench/block.inc holds biquad 1 with bias_gen, the J2 branches of biquad 2 as its load and the input's anti-alias source (1 kohm and 10 pF a side). The timing section is left out. Every phase comes from a 0-to-1 timing source that a behavioural source scales by the block's own supply, fed through the output resistance of the driver that serves it, so that a supply step reaches the switch gates as it does through the drivers. The boundary follows the order of the architecture's section 2 in steps of 20 ns (p2e, p2, wee, we, rs rising, the slot change, rs falling, we and wee, p1e and p1), and p1e, p1 and p2 fall and rise 20 ns apart at mid-period. The slot phases rotate the four slots one-hot, and slot 3 holds the bus at time 0, in p2 of period -1.

The drive of each corner was measured on the present slot_drv by bench/drive.sp (an sg13g2_inv_4 true output and an sg13g2_buf_4 complement into 0.5 pF, and 100 mV from each rail). The deck takes the mean of the pull-up and pull-down resistance and a linear ramp of the mean 10 to 90% edge over 0.8. The shared phases take a quarter of that resistance (clk_gen's inv_16) and the edges of clk_gen's own bench. The corner is told apart by its supply. The figures are listed in the following table (signoff sim signoff/hunvox.toml drive --corner CORNER).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pull-up, 100 mV from vdd (ohm) | 461 | 619 | 346 |
| pull-down, 100 mV from ground (ohm) | 271 | 364 | 254 |
| rise, 10 to 90% into 0.5 pF (ns) | 0.76 | 1.22 | 0.51 |
| fall, 90 to 10% into 0.5 pF (ns) | 0.56 | 0.92 | 0.42 |
| slot phase resistance in the deck (ohm) | 366 | 492 | 300 |
| slot phase ramp in the deck (ns) | 0.83 | 1.34 | 0.58 |

## 2. Solver settings

The block deck first ran with the whole-circuit decks' settings (KLU, gear of order 2, reltol 1e-4, rshunt 1e12) and a 0.1 us output step, which is also ngspice's largest time step. The trials below ran 8 master periods of the ring-down from the same preset (signoff sim on copies of bench/cpu_block.sp, with four to six other ngspice runs of the project sharing the eight cores). The outputs are compared at the end of each p1 and p2.

| Trial | Iterations | Accepted points | Rejected points | CPU s per period | Largest output change |
|---|---|---|---|---|---|
| present settings, 0.1 us step | 18,115 | 5,855 | 602 | 9.73 | reference |
| chgtol 1e-12, 0.1 us | 9,755 | 3,654 | 63 | 5.08 | 0.003 mV |
| chgtol 1e-12, 0.5 us | 6,798 | 2,183 | 67 | 3.73 | 0.003 mV |
| chgtol 1e-12, reltol 5e-4, 0.5 us | 5,835 | 1,978 | 4 | 3.13 | 0.006 mV |

The last setting was also run at ss_cold (5,663 iterations, 26.7 s, 0.001 mV against the present settings) and at ff_hot (5,900 iterations, 26.6 s, 0.009 mV), and block.inc takes it. Every bench on the deck ran to its end at every corner with it (section 3).

## 3. Cost

The benches on the block deck cost the following (ngspice's rusage, with four to six other ngspice runs sharing the eight cores, load average 4 to 6). The CPU time of one Newton iteration rose from 4.3 ms to 6.4 ms as the load grew, while the iterations per period stayed near 735, so the iterations are the figure to compare. On an idle core the first circuit's biquad 1 deck took 1.7 ms per iteration (architecture section 5, 4.6 s and 2,759 iterations a period), which would put these benches near 1.2 s a period. That is an estimate, because no idle core was available for this work.

| Bench | Corner | Master periods | Iterations per period | Accepted points per period | CPU s per period |
|---|---|---|---|---|---|
| cpu_block (8 periods) | tt | 8 | 729 | 247 | 3.13 |
| ringdown | tt | 100 | 735 | 252 | 4.29 |
| ringdown | ss_cold | 100 | 706 | 242 | 4.55 |
| ringdown | ff_hot | 100 | 741 | 255 | 4.63 |
| topology | tt | 96.5 | 734 | 250 | 3.56 |

About 70% of the accepted points are steps below 5 ns at the 11 phase events of a period, and about 45 are the 0.5 us largest step. A trtol of 20 saved 3% of the iterations and was not taken.

## 4. A trap of ngspice

ngspice -b runs the netlist's analysis again after a .control section that has already run it, so a deck with .tran and a run command in its control section simulates twice, and a measure or a wrdata written between the runs describes only the first. Every deck on the block deck therefore ends its control section with quit.
