# cmfb_sc: refresh kicks after power-up

## 1. Failure

After a 1 us supply ramp, vbn took 131 us and vcmo 101 us to settle within 1%. Each cmfb_sc starts with empty capacitors, so its sense capacitors take several refresh periods to reach the charge of vcmo minus vbias. Until then every refresh dumps charge into vbn and vcmo. With five CMFBs, a 3.7 pF decoupling capacitor on vbn and a 300 kohm Thevenin resistance at vcmo, the kicks outlasted the start-up limit.

## 2. Fix

The refresh capacitors were raised from 0.25 pF to 0.4 pF against 0.6 pF of sense capacitance, so the charge error falls to about a quarter per master period. vbn got 20 pF of MIM, and the vcmo and vcmi divider runs at 4 uA from four 75 kohm units, which gives 37.5 kohm at vcmo and a 1.3 us time constant with 33 pF. The worst start-up is now 60 us after the ramp.
