* ----------------------------------------------------------------------------
* model_plates.inc    Differential integrator voltages of every slot
* ----------------------------------------------------------------------------

* For slot k, K_out is the OTA output while the slot is served and K_sum
* the voltage across the summing-side plates, which sit on the OTA inputs.
let s0d_out = v(xdut.xbq1.xs0.dpo) - v(xdut.xbq1.xs0.dno)
let s0d_sum = v(xdut.xbq1.xs0.dps) - v(xdut.xbq1.xs0.dns)
let s0b_out = v(xdut.xbq1.xs0.bpo) - v(xdut.xbq1.xs0.bno)
let s0b_sum = v(xdut.xbq1.xs0.bps) - v(xdut.xbq1.xs0.bns)
let s1d_out = v(xdut.xbq1.xs1.dpo) - v(xdut.xbq1.xs1.dno)
let s1d_sum = v(xdut.xbq1.xs1.dps) - v(xdut.xbq1.xs1.dns)
let s1b_out = v(xdut.xbq1.xs1.bpo) - v(xdut.xbq1.xs1.bno)
let s1b_sum = v(xdut.xbq1.xs1.bps) - v(xdut.xbq1.xs1.bns)
let s2d_out = v(xdut.xbq1.xs2.dpo) - v(xdut.xbq1.xs2.dno)
let s2d_sum = v(xdut.xbq1.xs2.dps) - v(xdut.xbq1.xs2.dns)
let s2b_out = v(xdut.xbq1.xs2.bpo) - v(xdut.xbq1.xs2.bno)
let s2b_sum = v(xdut.xbq1.xs2.bps) - v(xdut.xbq1.xs2.bns)
let s3d_out = v(xdut.xbq1.xs3.dpo) - v(xdut.xbq1.xs3.dno)
let s3d_sum = v(xdut.xbq1.xs3.dps) - v(xdut.xbq1.xs3.dns)
let s3b_out = v(xdut.xbq1.xs3.bpo) - v(xdut.xbq1.xs3.bno)
let s3b_sum = v(xdut.xbq1.xs3.bps) - v(xdut.xbq1.xs3.bns)
wrdata plates.txt s0d_out s0d_sum s0b_out s0b_sum s1d_out s1d_sum s1b_out s1b_sum s2d_out s2d_sum s2b_out s2b_sum s3d_out s3d_sum s3b_out s3b_sum
