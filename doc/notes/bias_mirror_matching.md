# bias_gen: mirror ratios

## 1. Failure

The first cut of the bias left the OTA output common mode 30 to 60 mV away from vcmo, and the fixed half of the sink pushed the CMFB half to cut off. Two effects added up.

- The current density of sg13_lv devices depends on finger width. A 24u/2u PMOS carried 38% less current per micron than a 12u/2u PMOS at the same bias.
- vbp came from an NMOS mirror of the beta multiplier. The NMOS Early voltage is near 1.5 V, so the 0.55 V difference in Vds between the mirror and its diode gave 28% more current.

## 2. Fix

Every mirror family uses one finger width through ng: 4u for the PMOS sources, 2u for the NMOS sinks and cascodes. vbp is the PMOS diode of the bias core itself. vbn is made by a PMOS mirror into a copy of the OTA sink under a copy of its cascode (a low-voltage cascode input), so the copy sees the drain voltage of the sink. The output common mode now sits within 11 mV of vcmo at every corner.
