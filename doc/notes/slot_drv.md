# slot_drv

## 1. Design

One slot_drv serves one slot in both biquads. It forms an enable from slot AND NOT clear and gates each phase with a NAND2. An sg13g2_inv_4 drives the true output and an sg13g2_buf_4 drives the complement for transmission gates, each into about 0.5 pF of switch gates. clear is buffered to s_clr and s_clrb for the switches that reset B and D. The outputs are listed in the following table.

| Output | Function |
|---|---|
| s_p1, s_p1e, s_p2, s_p2e, s_we, s_wee | slot AND X AND NOT clear |
| s_p1b, s_p2b, s_web | complements of s_p1, s_p2, s_we |
| s_clr, s_clrb | clear and its complement |

slot and clear change only at seq_clk, while every gated phase is low, so no output can glitch.

## 2. Results

In bench/clocks.sp the delay from seq_clk through slot_seq and slot_drv to s_we is 0.86 ns at tt, 1.43 ns at ss_cold and 0.58 ns at ff_hot. s_we rises in 0.76 ns (10 to 90%) at tt and 1.22 ns at ss_cold.

## 3. Leaner driver tried

A driver with one stage less was tried: each NAND2 of a phase with a complement (sg13g2_nand2_2) drove the complement output and an sg13g2_inv_4 for the true output, with no sg13g2_buf_4. In the clocks bench it held every boundary step at 26 ns or more at tt and 32 ns at ss_cold, with seq_clk to s_we at 2.45 ns (tt) and 4.32 ns (ss_cold), inside a third of the step. In the whole circuit, however, gmin and source stepping both failed and the transient operating point ended in a singular matrix at bias_gen's vtop and NaN at every node, at tt. The same deck with this driver and the older clk_gen failed alike, and with the present driver and the new clk_gen it converged by dynamic gmin stepping (runs of the tone preset with the transient cut to 0.3 us). The cause inside the operating point was not found, so the driver keeps its sg13g2_buf_4 complements.

## 4. Solver cost

In the clk_gen harness (clk_gen note, section 4) the four slot_drv add 1,239 Newton iterations a period to clk_gen as drawn, 14% of the total, because their edges follow the phase edges within a nanosecond and share most of their time points. Behind phases from sources they add 2,608 of the 4,905 iterations. In the whole circuit the bound is small. With clk_gen already replaced by sources, replacing the four slot_drv by smooth behavioural gates through 366 ohm took the Newton iterations from 6,186 to 5,790 a period, 6% (note on CPU time of the whole-circuit benches, section 6). The four drivers hold 248 of the whole circuit's 1,261 transistors, and the leaner driver of section 3 has 12 devices less a slot. Neither would pay, so the driver is unchanged.
