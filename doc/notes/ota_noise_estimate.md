# ota_fc: sampled noise estimate

## 1. Result

The sampled noise of ota_fc is about 1.4 times the switch kT/C, against a budget of half. This is an estimate from .noise, because ngspice has no periodic noise analysis, and it is printed by bench/ota_noise.sp as ota_noise.share.

The loop is channel 12's ota a frozen in p1 (D = 12 pF, U = 9.28 pF), with its cmfb_sc and bias_gen. The differential output noise is integrated from 100 Hz to 1 GHz. The charge that the OTA leaves on D is (1 - beta) times its output noise, with beta = D/(D + U + 0.5 pF) = 0.55. The switch kT/C of U, sampled once and emptied once a period, is 4kT U/D^2 at the differential output, and the bench takes kT/U from the noise of a resistor on a copy of U, so the corner's temperature and capacitor spread enter both.

The following table gives the figures. The first three rows come from `signoff sim signoff/hunvox.toml ota_noise --corner CORNER`, and the last from the same deck in plain ngspice with the tt libraries at 1.08 V and 85 C.

| Corner | OTA output noise (uVrms) | Switch kT/C at output (uVrms) | OTA share left on D over switch kT/C |
|---|---|---|---|
| tt | 84.8 | 32.7 | 1.35 |
| ss_cold | 74.4 | 28.7 | 1.36 |
| ff_hot | FF_OUT | FF_KTC | FF_SHARE |
| tt, 1.08 V, 85 C | LOW_OUT | LOW_KTC | LOW_SHARE |

## 2. Cause

A single-stage OTA samples about gamma n kT/(beta C_L) on its output, where n is one plus the gm of the sinks and sources over the gm of the input pair. The .noise contributions at tt put 43% of the output noise power in the input pair, 33% in the PMOS sources and 20% in the sinks. At 1.08 V the four output devices have about 0.12 V each at the swing edge, so the sources and sinks cannot run deep in strong inversion, and n stays near 2.

## 3. Attempts

The following table lists the attempts at the budget of 0.5, each from the deck above at tt.

| Attempt | Share at tt |
|---|---|
| First circuit: sinks 12u/8u, sources 24u/2u, tail 7.5 uA | 1.6 |
| Sinks 12u/16u (gm 42 uS each instead of 52 uS), tail 7.9 uA | 1.47 |
| Sources 24u/4u as well (gm 53 uS instead of 68 uS) | 1.35 |

The input pair already runs at a gm/Id near 26, the limit of weak inversion, so a larger share of the current in the pair is the next lever. The slew current of 3.75 uA per side needs both the tail half and the source current at that level, so more pair current is more OTA current. Longer sources and sinks cost the 50 mV margin at ss_cold.

## 4. Sizing with capacitance

Both the switch kT/C and the OTA share scale as 1/C, so capacitance does not change the share but lowers the total. The range budget takes the total at 1.5 switch kT/C units with 12 pF. With a share of 1.4 the total is 2.4 units, so the same range needs C_int about 1.6 times larger, near 19 pF per side for channel 12 and the zero-input slot, with U, A, J and F scaled alike. To hold the settling and slew of the larger load, ota a and ota b of both biquads need about 1.6 times their current, near 26 uA each, which adds about 48 uW at tt and brings the whole circuit near 150 uW (budget 120 uW, limit 250 uW). The slot arrays are not changed here.
