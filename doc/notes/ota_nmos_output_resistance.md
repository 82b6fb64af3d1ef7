# ota_fc: NMOS output resistance

## 1. Failure

The first cut of ota_fc reached only 52 to 57 dB of DC gain at every corner. The NMOS side of the folded cascode set the output resistance. The gm/gds of sg13_lv_nmos grows only slowly with length, so an NMOS cascode multiplies the sink resistance by about 40, against 200 or more for the PMOS cascode. The sinks were also in weak inversion with about 0.13 V across them, which made their gds high.

The following table shows gm/gds of sg13_lv_nmos at 3.3 uA and Vds = 0.5 V at tt (W/L = 6).

| L (um) | gds (uS) | gm/gds |
|---|---|---|
| 0.5 | 3.2 | 24 |
| 2 | 2.1 | 40 |
| 8 | 1.25 | 65 |

## 2. Fix

The sinks are long and in strong inversion (12u/8u per half), so their gds is about a third of the weak-inversion value. The NMOS cascodes are 18u/3u, and vbnc comes from a long diode (1u/10u in bias_gen) that leaves about 0.2 V under the cascodes at tt. The input pair is 64u/1u to raise gm. The gain is then above 61 dB at every corner, with the swing edge costing up to 15 dB at ff_hot, where the sink drain sits highest.
