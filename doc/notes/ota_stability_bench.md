# ota_fc: operating point of the stability testbench

## 1. Failure

With all nine frozen loops in one deck, the default sparse solver failed gmin stepping and source stepping at tt and ff_hot. ngspice then took a transient operating point, which left vcmo at 0.38 V instead of 0.6 V because its 33 pF had not charged, and the margins came from a wrong bias point. KLU alone still failed every stepping method (singular matrix at a cmfb_sc plate and at an input device's noise node) and fell back to a transient operating point as well, because each loop had no differential feedback at DC: its summing nodes reached vcmi only through 100 Mohm, so the outputs sat wherever the open-loop gain put them.

## 2. Fix

Each loop has 10 Gohm across each feedback capacitor beside the 100 Mohm from each summing node to vcmi, which closes the differential loop at DC with a loop gain near A/100. The CMFB output returns to its settled level, vbias plus the output common mode minus vcmo, through 10 Mohm. Through 100 Mohm, the leakage of the off refresh switches at ff_hot (about 1 nA) moved the output common mode by 63 mV. With these paths the default sparse solver finds the operating point by dynamic gmin stepping at tt, ss_cold and ff_hot, with no transient fallback in the logs. KLU did so too until the OTA gained its 13 pF output capacitors, after which its gmin and source stepping failed at tt and ngspice fell back to a transient operating point again, so the bench no longer selects KLU. The open-loop transfer curve for stability.gain_min_db is swept out from zero in two halves, because a single sweep from -2 mV put the outputs at a rail at its first point and took the transient fallback at ss_cold.

The bench prints each loop's output common mode (cm_LOOP_mv, from vcmo) and tail current (tail_LOOP_ua). It withholds stability.pm_diff_deg, stability.pm_cm_deg and stability.gain_min_db, so that both rows fail, when any loop's output common mode is more than 25 mV from vcmo, its summing nodes more than 15 mV from vcmi, its outputs more than 10 mV apart, or its tail current outside 7.5 to 10.5 uA. KLU must not be used in a .noise deck.
