# ota_fc: sampled noise estimate

## 1. Result

The sampled noise of ota_fc is about three times its budget of half the switch kT/C. This is an estimate from .noise, because ngspice has no periodic noise analysis.

The loop is channel 12's ota a frozen in p1 (D = 12 pF, U = 9.28 pF), with its cmfb_sc and bias_gen. The differential output noise is integrated from 100 Hz to 1 GHz. The charge that the OTA leaves on D is (1 - beta) times its output noise, with beta = 0.55. The switch kT/C of U, sampled once and emptied once a period, is 4kT U/D^2 at the differential output.

The following table gives the figures.

| Corner | OTA output noise (uVrms) | Switch kT/C at output (uVrms) | OTA share left on D over switch kT/C |
|---|---|---|---|
| tt | 91.6 | 32.7 | 1.6 |
| ss_cold | 80.6 | 30.0 | 1.5 |
| ff_hot | 106.0 | 35.7 | 1.8 |

## 2. Cause

A single-stage OTA samples about gamma n kT/(beta C_L) on its output, where n is one plus the gm of the sinks and sources over the gm of the input pair. At 1.08 V the four output devices have about 0.12 V each, so the sinks and sources run near weak inversion and n is near 3. The effective load (D in series with U, plus the CMFB) is about 6 pF, close to the sampling capacitor.

## 3. Open

Meeting the budget needs about three times less noise power. The levers are more load or feedback capacitance (settling at ss_cold has 1.8 us of margin), a larger share of the 15 uA in the input pair, or lower gm in the sources and sinks, which costs swing at 1.08 V.
