# bias_gen: current at the crossings of the ranges

## 1. Result

The bias holds the OTA current at the three sign-off corners, where the resistors move with the transistors, and within 8% at low supply and 85 C, but not where the resistors move against the transistors. The following table gives the tail and source current of ota_fc, the margins of its sources and sinks and its centre gain, from a DC run of ota_fc and bias_gen (plain ngspice with the kit's corner libraries, CMFB held at its settled level).

| Case | MOS | R, C | Supply (V) | Temp (C) | Tail (uA) | Source (uA) | Source margin (mV) | Sink margin (mV) | Gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | typ | 1.2 | 27 | 9.30 | 4.06 | 63 | 78 | 66.5 |
| ss_cold | ss | wcs | 1.08 | -20 | 9.29 | 4.06 | 60 | 63 | 66.8 |
| ff_hot | ff | bcs | 1.32 | 85 | 9.25 | 4.04 | 63 | 96 | 65.6 |
| typical, low and hot | tt | typ | 1.08 | 85 | 8.74 | 3.83 | 59 | 89 | 64.0 |
| slow, low and hot | ss | wcs | 1.08 | 85 | 8.63 | 3.79 | 60 | 87 | 64.1 |
| fast, low and hot | ff | bcs | 1.08 | 85 | 8.95 | 3.92 | 57 | 90 | 63.5 |
| fast and cold | ff | bcs | 1.32 | -20 | 9.92 | 4.30 | 65 | 71 | 68.5 |
| slow transistors, fast passives | ss | bcs | 1.08 | -20 | 11.77 | 5.16 | 69 | 75 | 66.7 |
| the same, high and hot | ss | bcs | 1.32 | 85 | 11.55 | 5.06 | 79 | 110 | 65.6 |
| fast transistors, slow passives | ff | wcs | 1.32 | 85 | 7.11 | 3.09 | 52 | 80 | 65.7 |
| the same at low supply | ff | wcs | 1.08 | 85 | 6.87 | 3.00 | 46 | 75 | 63.9 |

## 2. Cause

The current is about the Vgs of M8 over an rppd resistor. The sign-off corners pair a high Vgs with high resistance, so the spreads cancel. Where fast transistors meet slow passives, the lower Vgs and the 10% higher rppd add up to a quarter less current, and the opposite crossing gives 27% more.

## 3. Open

At fast transistors with slow passives the slew current falls to 3.0 to 3.1 uA per side against 3.75 uA, and at low supply the source margin to 46 mV against 50 mV. There the settling bench (bench/ota_settle.sp in plain ngspice) gives 5.62 us at 1.32 V and 5.77 us at 1.08 V against the 4 us budget, while the noise share stays at 0.49. Start-up after a 1 us ramp (bench/startup.sp in plain ngspice) takes 27.4 us at fast transistors with slow passives (1.08 V, 85 C), 48.7 us at slow transistors with fast passives (1.08 V, -20 C) and 25.8 us at ss with slow passives (1.08 V, 85 C). The slow-transistor, fast-passive case costs about 12 uA more in five OTAs. Every on-chip current reference divides a voltage by an on-chip resistor, so holding both crossings takes either a trim or more current at tt.
