# Switch sizing (sw_tg, sw_n)

## 1. Design

Two switch cells serve every switched-capacitor node of Hunvox. sw_tg is a transmission gate for plates on the output side, which sit at vcmo = vdd/2 with a swing of 0.3 V per side. sw_n is a single NMOS for plates and summing nodes near vcmi (about 0.3 V). One size of each cell serves all capacitors, from the 0.45 pF damping capacitors up to the 12 pF integrating capacitors.

The devices of each cell are listed in the following table.

| Cell | Device | W/L | Fingers | Gate |
|---|---|---|---|---|
| sw_tg | MN1 (sg13_lv_nmos) | 20u/0.13u | 4 | g |
| sw_tg | MP1 (sg13_lv_pmos) | 40u/0.13u | 8 | gb |
| sw_n | MN1 (sg13_lv_nmos) | 2u/0.13u | 1 | g |

## 2. On-resistance

A transmission gate is weakest at mid-rail, where both devices have the least overdrive. At ss_cold (1.08 V, -20 C) vcmo is 0.54 V, and with body effect neither device is far above threshold there. A first gate of 2u/4u measured 32 kohm at 0.55 V, which is 384 ns on a 12 pF integrating capacitor and about 2.7 us to 0.1%. That used up half of the 6 us settling row, so both devices were made ten times wider.

On-resistance was measured with a 0.5 mV drop across the closed switch, its gate at the rail, as listed in the following table.

| Cell | Corner | Level | On-resistance | Time constant on 12 pF |
|---|---|---|---|---|
| sw_tg | ss_cold | worst over 0.2 to 0.9 V | 2.39 kohm | 29 ns |
| sw_tg | ss_cold | 0.54 V | 2.24 kohm | 27 ns |
| sw_tg | ff_hot | worst over 0.2 to 0.9 V | 81 ohm | 1 ns |
| sw_n | ss_cold | 0.30 V | 1.35 kohm | 16 ns |
| sw_n | ss_cold | 0.36 V | 2.16 kohm | 26 ns |
| sw_n | tt | 0.30 V | 646 ohm | 8 ns |

The switch's own time constant is therefore below 30 ns everywhere, and 0.1% settling through the switch alone takes less than 0.25 us.

## 3. Charge and leakage

sw_n is kept small because every summing-side switch opens first and its channel charge stays on the capacitor it samples. At 2u/0.13u the channel holds about 1 fC at vcmi.

A held B or D capacitor floats on both plates between the slot's windows. Its summing-side plate and the parasitics on it form an island, and the charge of that island sets the integrator state when the window opens again. Leakage into the output-side plate only moves that plate, which the OTA restores on reconnection, so the large sw_tg does not set the drift. The off sw_n on the summing side has both terminals near vcmi and its gate 0.3 V below its source, so its leakage is mainly the junction of a 0.68 um2 drain. The drain junction of the 20u NMOS in sw_tg measured 37 pA at ff_hot, so the 2u device of sw_n is near 4 pA, which is common to both sides. That is 0.008 mV a period on 12 pF even if it were wholly differential, against a limit of 0.1 mV.
