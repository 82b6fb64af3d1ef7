# ota_fc: operating point of the stability testbench

## 1. Failure

With all nine frozen loops in one deck, the default sparse solver failed gmin stepping and source stepping at tt and ff_hot. ngspice then took a transient operating point, which left vcmo at 0.38 V instead of 0.6 V because its 33 pF had not charged, and the margins came from a wrong bias point. Two loops alone converged.

## 2. Fix

The testbench selects KLU (`.option klu`), which converges at every corner. The summing nodes and the CMFB output reach DC through 100 Mohm, which acts three decades or more below every crossover, and the operating point is checked against vcmo, vcmi and the output common mode. KLU must not be used in a .noise deck.
