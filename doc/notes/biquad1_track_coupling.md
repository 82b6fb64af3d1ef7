# Biquad 1 supply rejection and channel tracks

## 1. Finding

The first extracted biquad 1 gave 28.8 to 28.9 dB of supply rejection over 2 seeds at tt, against 36 dB for the row and 64.5 dB on the schematic (`signoff sim signoff/hunvox.toml psrr --corner tt --samples 2`). The worst output change, 1.8 mV, was in slot 2.

## 2. Cause

The channel's tracks were in name order, so the two nets of a pair had different neighbours along the whole 5.7 mm channel. In the extraction bsp and bsn coupled to each other by 0.40 pF, bsn lay beside vss and bsp beside don, and each slot's plates lay beside other plates and the slot's phases. The phase levels and the outputs follow a supply step, and the unequal coupling into the two sides of each summing node gave a differential output.

## 3. Fix

Every differential pair now lies on adjacent tracks between two shield tracks tied to vss (layout/biquad1.py), so both sides see the same neighbours. The channel grew from 59 to 80 tracks and the cell from 244.0 to 260.8 um in height. The same bench then gave 50.3 to 50.8 dB over the 2 seeds, with the worst change 0.15 mV, again in slot 2.
