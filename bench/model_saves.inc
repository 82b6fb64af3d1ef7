* ----------------------------------------------------------------------------
* model_saves.inc    Slot plates that the model's benches read
* ----------------------------------------------------------------------------

* both plates of every slot's B and D, each side
.save v(xdut.xbq1.xs0.dps) v(xdut.xbq1.xs0.dns) v(xdut.xbq1.xs0.dpo) v(xdut.xbq1.xs0.dno)
.save v(xdut.xbq1.xs0.bps) v(xdut.xbq1.xs0.bns) v(xdut.xbq1.xs0.bpo) v(xdut.xbq1.xs0.bno)
.save v(xdut.xbq1.xs1.dps) v(xdut.xbq1.xs1.dns) v(xdut.xbq1.xs1.dpo) v(xdut.xbq1.xs1.dno)
.save v(xdut.xbq1.xs1.bps) v(xdut.xbq1.xs1.bns) v(xdut.xbq1.xs1.bpo) v(xdut.xbq1.xs1.bno)
.save v(xdut.xbq1.xs2.dps) v(xdut.xbq1.xs2.dns) v(xdut.xbq1.xs2.dpo) v(xdut.xbq1.xs2.dno)
.save v(xdut.xbq1.xs2.bps) v(xdut.xbq1.xs2.bns) v(xdut.xbq1.xs2.bpo) v(xdut.xbq1.xs2.bno)
.save v(xdut.xbq1.xs3.dps) v(xdut.xbq1.xs3.dns) v(xdut.xbq1.xs3.dpo) v(xdut.xbq1.xs3.dno)
.save v(xdut.xbq1.xs3.bps) v(xdut.xbq1.xs3.bns) v(xdut.xbq1.xs3.bpo) v(xdut.xbq1.xs3.bno)
