# StrongARM comparator and SR latch

## 1. Design

The comparator is a StrongARM with a PMOS input pair, because the PMOS of sg13_lv matches better than the NMOS (2.2 against 3.9 mV um of threshold mismatch). Its inputs sit at vcmo = vdd/2, which leaves vdd/2 of source-gate voltage for either polarity. While strobe is low, four NMOS resets hold the internal nodes and both outputs (oa, ob) at vss and the tail is off. When strobe rises, the pair charges its drains, the cross-coupled PMOS and NMOS pairs regenerate, and one output goes to vdd.

An SR latch of two sg13g2_nor2_1 follows the comparator. Both outputs rest low, which holds the latch through precharge, so q and qb keep one decision from one strobe to the next. q high means that inp was above inn at the strobe.

The devices are listed in the following table.

| Device | Role | W/L | Fingers |
|---|---|---|---|
| MP0 | tail | 6u/0.13u | 2 |
| MP1, MP2 | input pair | 16u/1u | 4 |
| MP3, MP4 | cross-coupled PMOS | 4u/0.5u | 2 |
| MN1, MN2 | cross-coupled NMOS | 2u/1u | 1 |
| MN3 to MN6 | resets | 1u/0.13u | 1 |

The input pair of 16 um2 a device gives 0.78 mV sigma of offset from threshold mismatch alone. The latch devices are long so that their share, divided by the gain of the integration phase, stays below that of the pair.

## 2. Measured behaviour

Decision time and kickback were measured with 2 mV differential input through 3 kohm of rppd and 6 pF of cap_cmim per side, as listed in the following table. Decision time runs from strobe to q at vdd/2. Kickback is the disturbance of the input nodes in the 300 ns after the strobe.

| Corner | Decision time | Differential kickback, peak | Common-mode kickback, peak |
|---|---|---|---|
| ss_cold | 4.9 ns | 1.0 mV | 3.0 mV |
| tt | 2.4 ns | 1.9 mV | 6.1 mV |
| ff_hot | 1.7 ns | 2.5 mV | 10.3 mV |

The kickback follows the decision, so it cannot change it, and it has decayed below 1 uV after 0.9 us. In the circuit the held output of ota d is driven by the OTA with B in its feedback, so the kicked charge comes from the OTA output and the charge of B is unchanged.

Over 16 mismatch seeds at tt, with the sign stage as load and a staircase of 0.75 mV steps, the threshold testbench measured comparator offsets from -1.9 to +4.1 mV and a worst threshold of 4.1 mV against the limit of 12 mV.

## 3. Start of the latch

A symmetric latch has a metastable operating point, and ngspice found it: the first runs started with q = qb = 0.54 V, which half-opens both crossing switches of the sign stage. The first strobe always resolves the latch, because one NOR input goes high. A testbench must therefore either set .ic v(q)=0 v(qb)=1 or strobe once before its first measured period. At the top level the first period after reset carries no valid sample, so a metastable start before the first strobe costs nothing there.

The threshold testbench first used the .ic with a DC supply. At tt with mismatch seed 9 the operating point of the bias generator failed and the transient stopped with "timestep too small" at xb.ncore. The testbench now ramps the supply from 0 V over 1 us, so the operating point is trivial and the bias generator starts as it does in the chip, and it waits five periods (120 us) before the first measured strobe. The strobe of period 0 sets the latch. With the ramp, the same seed started and decided its first measured strobes correctly.
