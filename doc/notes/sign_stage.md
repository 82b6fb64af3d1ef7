# Sign stage

## 1. Design

The sign stage is a fully differential switched-capacitor amplifier of gain 1 around ota e, with its own cmfb_sc (vbias = vbn). Each side has a sampling capacitor Cs and a feedback capacitor Cf of 2 pF, each two separate 1 pF cap_cmim units. The top plates (PLUS) face the summing side. Plates on the output side switch through sw_tg, and plates and nodes near vcmi through sw_n. Two sg13g2_and2_1 gate the crossing switches with p1e and q or qb.

The switch positions in each phase are listed in the following table.

| Phase | Cs input plates | Cs summing plates | Summing nodes of ota e | Outputs of ota e |
|---|---|---|---|---|
| p2 | inp, inn (sw_tg on p2) | vcmi (sw_n on p2e) | vcmi (sw_n on p2e) | shorted together (sw_tg on p2) |
| p1 | vcmo (sw_tg on p1) | to the summing nodes, straight on p1e and qb, crossed on p1e and q | free | free |

Cf is wired across ota e from each summing node to the opposite output. In p2 its plates are therefore reset to vcmi on the summing side and, under the CMFB, to vcmo on the output side. The early phase p2e releases the summing side first, so the sample is taken there.

## 2. Sign convention

With the straight connection, charge balance at the end of p1 gives outp - outn = -(inp - inn) as sampled. The crossed connection gives +(inp - inn). q high means inp was above inn at the strobe, so q selects the crossed connection and the output is |inp - inn| in both cases. The output is valid at the end of p1 and returns to vcmo in p2.

## 3. Measured behaviour

The threshold testbench drives the sign stage together with the StrongARM from a differential staircase through 3 kohm and 6 pF per side, and records outp - outn at the end of each p1. At tt with nominal devices the output followed |inp - inn| over -18 to +18 mV with a gain of 0.998 (17.95 mV out for 18.0 mV in). With one mismatch seed the output carried a constant -1.0 mV, which is the offset of ota e.
