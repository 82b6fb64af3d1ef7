# bias_gen: current at the crossings of the ranges

## 1. Result

The threshold-referenced bias holds the OTA current at the three sign-off corners, where the resistors move with the transistors, but not where they move against them. The following table gives the tail and source current of ota_fc and the margins of its sources and sinks from a DC run of ota_fc and bias_gen (plain ngspice with the kit's corner libraries, CMFB held at its settled level).

| Case | MOS | R, C | Supply (V) | Temp (C) | Tail (uA) | Source (uA) | Source margin (mV) | Sink margin (mV) | Gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | typ | 1.2 | 27 | 9.16 | 4.00 | 62 | 77 | 66.5 |
| ss_cold | ss | wcs | 1.08 | -20 | 9.03 | 3.95 | 59 | 62 | 66.9 |
| ff_hot | ff | bcs | 1.32 | 85 | 9.00 | 3.93 | 62 | 94 | 65.6 |
| typical, low and hot | tt | typ | 1.08 | 85 | 8.63 | 3.78 | 58 | 88 | 64.0 |
| slow, low and hot | ss | wcs | 1.08 | 85 | 8.51 | 3.74 | 59 | 86 | 64.1 |
| fast, low and hot | ff | bcs | 1.08 | 85 | 8.91 | 3.90 | 57 | 90 | 63.5 |
| fast and cold | ff | bcs | 1.32 | -20 | 9.98 | 4.32 | 65 | 71 | 68.5 |
| slow transistors, fast passives | ss | bcs | 1.08 | -20 | 12.73 | 5.59 | 73 | 79 | 66.6 |
| fast transistors, slow passives | ff | wcs | 1.32 | 85 | 6.12 | 2.66 | 45 | 72 | 65.7 |
| the same at low supply | ff | wcs | 1.08 | 85 | 6.05 | 2.64 | 41 | 69 | 64.0 |

## 2. Cause

The current is the Vgs of an NMOS over a resistor. The sign-off corners pair a high Vgs with high resistance, so the spreads cancel. Where fast transistors meet slow passives, the lower Vgs and the higher resistance (rppd 10% and rhigh 25% above typical) add up to a third less current, and the opposite crossing gives 39% more.

## 3. Open

At fast transistors with slow passives the slew current falls to 2.6 uA per side against 3.75 uA, and the source margin to 41 mV against 50 mV. There the settling bench (bench/ota_settle.sp in plain ngspice at 1.32 V and 85 C) gives 6.28 us against the 4 us budget, while the noise share stays at 0.49. The slow-transistor, fast-passive case costs about 20 uA more in five OTAs. Start-up holds at both crossings after a 1 us ramp: 36.5 us at fast transistors with slow passives (1.08 V, 85 C) and 48.8 us at slow transistors with fast passives (1.08 V, -20 C), from bench/startup.sp in plain ngspice. A bias that holds both crossings needs a reference whose resistor spread does not enter, or a mix of a PTAT and a threshold-referenced current, which loses the cancellation at the sign-off corners.
