# Unknown-output check in Icarus

## 1. Failure

The reset testbench first counted every sample as unknown (1130 of 1130) although the printed outputs were all 0 or 1. In Icarus 13, `if ($isunknown({a, b}))` takes the true branch for fully known values, while `$display` of the same call prints 0.

## 2. Fix

rtl/slot_seq_reset_tb.sv tests the reduction XOR of the outputs against 1'bx with `===`, which is x exactly when a bit is x or z. A copy of slot_seq with slot reset to 4'bx001 gives 1130 unknown samples and one without the out_valid reset gives 272, so the check still fails on unknown outputs.
