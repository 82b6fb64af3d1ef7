# ota_fc: sampled noise estimate

## 1. Result

The sampled noise of ota_fc is 0.47 to 0.48 times the switch kT/C at the sign-off corners and 0.48 at 1.08 V and 85 C, inside the budget of half. This is an estimate from .noise, because ngspice has no periodic noise analysis, and bench/ota_noise.sp prints it as ota_noise.share.

The loop is channel 12's ota a frozen in p1 (D = 12 pF, U = 9.28 pF), with its cmfb_sc and bias_gen. The differential output noise is integrated from 100 Hz to 1 GHz. The charge that the OTA leaves on D is (1 - beta) times its output noise, with beta = D/(D + U + 0.5 pF) = 0.55. The switch kT/C of U, sampled once and emptied once a period, is 4kT U/D^2 at the differential output. The bench takes kT/U from the noise of a resistor on a copy of U, so the corner's temperature and capacitor spread enter both sides of the ratio.

The following table gives the figures. The first three rows come from `signoff sim signoff/hunvox.toml ota_noise --corner CORNER`, and the others from the same deck in plain ngspice with the kit's corner libraries named in the row.

| Corner | OTA output noise (uVrms) | Switch kT/C at output (uVrms) | OTA share left on D over switch kT/C |
|---|---|---|---|
| tt | 50.0 | 32.7 | 0.471 |
| ss_cold | 44.0 | 28.7 | 0.475 |
| ff_hot | 57.9 | 37.7 | 0.476 |
| tt, 1.08 V, 85 C | 55.3 | 35.7 | 0.483 |
| ss, slow passives, 1.08 V, 85 C | 53.3 | 34.1 | 0.494 |
| ff, slow passives, 1.32 V, 85 C | 53.2 | 34.1 | 0.491 |

## 2. Design

A single-stage OTA samples about gamma n kT/(beta C_L) on its output, where n is one plus the gm of the sinks and sources over the gm of the input pair and C_L is the load seen by the output. The .noise contributions of the first cut put 43% of the output noise power in the input pair, so the pair alone would give about 0.58 with the loop's own load, whatever the current. The noise bandwidth was therefore cut with 13 pF of MIM on each output, and n was lowered with longer sinks (12u/16u) and sources (24u/4u) and a larger share of the current in the pair (9.3 uA of 17.4 uA).

The load slows the settling. bench/ota_settle.sp steps ota b by 0.5 V differential on channel 23's J and A (12.46 pF) and B with F (7.29 pF), and it reaches 0.1% in the times of the following table, from `signoff sim signoff/hunvox.toml ota_settle --corner CORNER` and, for the crossings, the same deck in plain ngspice.

| Case | Settling to 0.1% (us) |
|---|---|
| tt | 3.57 |
| ss_cold | 3.52 |
| ff_hot | 3.67 |
| tt, 1.08 V, 85 C | 4.29 |
| ss, slow passives, 1.08 V, 85 C | 4.76 |
| ff, fast passives, 1.08 V, 85 C | 3.79 |
| ff, slow passives, 1.32 V, 85 C | 5.62 |

The settling budget of 4 us holds at the three sign-off corners and at ss_cold, where it is set, but not at 1.08 V and 85 C, where the bias current and the mobility are both lower, nor where fast transistors meet slow passives and the bias current falls (see the note on the bias at the crossings). The switch settling row (6 us) leaves 0.4 to 1.7 us there for the switches.

## 3. Attempts

The following table lists the attempts at the budget of 0.5, each from the noise deck at tt.

| Attempt | Share at tt |
|---|---|
| First circuit: sinks 12u/8u, sources 24u/2u, tail 7.5 uA | 1.6 |
| Sinks 12u/16u (gm 42 uS each instead of 52 uS), tail 7.9 uA | 1.47 |
| Sources 24u/4u as well (gm 53 uS instead of 68 uS) | 1.35 |
| 10 pF on each output, tail 7.9 uA | 0.57 (settling 3.2 us at ss_cold) |
| 12 pF on each output, tail 9.2 uA | 0.49, and 0.50 at 1.08 V and 85 C |
| 13 pF on each output, tail 9.2 to 9.3 uA (kept) | 0.47, and 0.48 at 1.08 V and 85 C |

The slot arrays were not changed. Each OTA now carries 26 pF of MIM, about 17,300 um2, or 0.087 mm2 for the five OTAs.
