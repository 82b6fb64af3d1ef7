# Presets of memory and settle scaled twice

## 1. Failure

In the CI run of the merged design, the preset check failed settle at tt (ota c of channel 23 at -0.4354 V against 0.4667 V) and memory at tt (ota c of channel 12 at 0.0851 V against -0.2060 V) at the end of the first period, so neither bench reached its measure.

## 2. Cause

scripts/preset.tcl wrote each fixed state as the deck's level times the slot's full-scale state, and scripts/stimulus.tcl, which writes the .ic lines, scales every state given in the level by the same full-scale state again. The .ic values were therefore the product of both scalings, while the check compared the run with the state scaled once, and channel 23's sign was applied in both places.

## 3. Fix

preset.tcl gives the fixed states in the level alone (level on channel 12, -level on channel 23), and both the .ic lines and the check take their numbers from stimulus.tcl (stimulus::state_values), so the state is scaled once.
