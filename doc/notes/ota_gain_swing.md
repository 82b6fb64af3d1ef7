# ota_fc: DC gain over the swing

## 1. Result

The DC gain of ota_fc misses 70 dB at every corner. It is 66.3 to 66.9 dB at the centre of the swing and falls at the edges, where the cascodes leave saturation. The figures come from bench/ota_gain.sp (open loop, CMFB held at its settled level), run by `signoff sim signoff/hunvox.toml ota_gain --corner CORNER`. The stability bench prints the same least gain as stability.gain_min_db.

The following table gives the incremental differential gain in dB against the differential output, which swings vcmo +-0.3 V on each side at +-0.6 V. The curve is symmetric within 0.01 dB, so one half is shown.

| Output (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 66.67 | 66.88 | 66.29 |
| 0.2 | 66.55 | 66.76 | 66.12 |
| 0.3 | 66.39 | 66.59 | 65.78 |
| 0.4 | 65.93 | 65.63 | 64.43 |
| 0.5 | 60.93 | 55.61 | 59.85 |
| 0.6 | 50.10 | 44.52 | 52.34 |

The integrator gain error falls as 1/A, so the 61 dB of the first circuit, which moved each f0 by about -0.16% and lowered Q by about 3%, scales to about -0.09% and -1.6% at 66.3 dB, the least centre gain. Within +-0.2 V per side the gain stays at 64.4 dB or more, which scales to -0.11% and -2.1%, inside the bounds of 0.15% and 3%. Peaks that reach the swing edge see 44.5 to 52.3 dB there. This is a scaling of the first circuit's figures, not a run of the biquad.

## 2. Cause

The NMOS side sets the output resistance. An sg13_lv_nmos cascode gives a gm/gds near 40 at 4 uA whatever its length (37 at 3 um, 41 at 5 um), against about 200 for the PMOS cascode, and the sinks carry the sum of the tail half and the source current. At +-0.3 V per side and 1.08 V, each device of the two stacks has about 0.12 V at the swing edge, so no sizing keeps both cascodes saturated there.

## 3. Attempts

The following table lists the attempts at 70 dB, each a DC run of ota_fc with the bias at tt and ss_cold.

| Attempt | Centre gain (dB), tt and ss_cold |
|---|---|
| First circuit: sinks 12u/8u, cascodes 18u/3u | 61.9, 61.9 |
| Sinks 12u/16u with their bias copy, cascodes 24u/5u | 65.8, 66.1 |
| Sinks 12u/24u, cascodes 30u/5u | 66.7, 66.9, with the sinks' margin down to 37 mV at ss_cold |
| Sinks 12u/16u, cascodes 24u/5u, sources 24u/4u | 66.1, 66.4 |
| The same with a 9.3 uA tail (kept) | 66.7, 66.9 |

Sinks of 16 um were kept, because 24 um gave 1 dB for the sink margin. A gain of 70 dB needs a gain-boosted NMOS cascode or a second stage, which costs current and a compensation capacitor. Until then the f0 and Q error of each biquad is to be taken up by capacitor-ratio predistortion sized from the table above.
