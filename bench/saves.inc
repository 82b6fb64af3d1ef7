* ----------------------------------------------------------------------------
* saves.inc    Nodes that checks.inc reads
* ----------------------------------------------------------------------------

.save v(rectp) v(rectn) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n)
+     v(xdut.xbq1.dop) v(xdut.xbq1.don) v(xdut.xbq2.dop) v(xdut.xbq2.don)
+     v(xdut.xtime.seq_clk)
.save v(xdut.xbq1.xs0.bpo) v(xdut.xbq1.xs0.bps) v(xdut.xbq1.xs0.bno) v(xdut.xbq1.xs0.bns) v(xdut.xbq1.xs0.dpo) v(xdut.xbq1.xs0.dps) v(xdut.xbq1.xs0.dno) v(xdut.xbq1.xs0.dns)
.save v(xdut.xbq2.xs0.bpo) v(xdut.xbq2.xs0.bps) v(xdut.xbq2.xs0.bno) v(xdut.xbq2.xs0.bns) v(xdut.xbq2.xs0.dpo) v(xdut.xbq2.xs0.dps) v(xdut.xbq2.xs0.dno) v(xdut.xbq2.xs0.dns)
.save v(xdut.xbq1.xs1.bpo) v(xdut.xbq1.xs1.bps) v(xdut.xbq1.xs1.bno) v(xdut.xbq1.xs1.bns) v(xdut.xbq1.xs1.dpo) v(xdut.xbq1.xs1.dps) v(xdut.xbq1.xs1.dno) v(xdut.xbq1.xs1.dns)
.save v(xdut.xbq2.xs1.bpo) v(xdut.xbq2.xs1.bps) v(xdut.xbq2.xs1.bno) v(xdut.xbq2.xs1.bns) v(xdut.xbq2.xs1.dpo) v(xdut.xbq2.xs1.dps) v(xdut.xbq2.xs1.dno) v(xdut.xbq2.xs1.dns)
.save v(xdut.xbq1.xs2.bpo) v(xdut.xbq1.xs2.bps) v(xdut.xbq1.xs2.bno) v(xdut.xbq1.xs2.bns) v(xdut.xbq1.xs2.dpo) v(xdut.xbq1.xs2.dps) v(xdut.xbq1.xs2.dno) v(xdut.xbq1.xs2.dns)
.save v(xdut.xbq2.xs2.bpo) v(xdut.xbq2.xs2.bps) v(xdut.xbq2.xs2.bno) v(xdut.xbq2.xs2.bns) v(xdut.xbq2.xs2.dpo) v(xdut.xbq2.xs2.dps) v(xdut.xbq2.xs2.dno) v(xdut.xbq2.xs2.dns)
.save v(xdut.xbq1.xs3.bpo) v(xdut.xbq1.xs3.bps) v(xdut.xbq1.xs3.bno) v(xdut.xbq1.xs3.bns) v(xdut.xbq1.xs3.dpo) v(xdut.xbq1.xs3.dps) v(xdut.xbq1.xs3.dno) v(xdut.xbq1.xs3.dns)
.save v(xdut.xbq2.xs3.bpo) v(xdut.xbq2.xs3.bps) v(xdut.xbq2.xs3.bno) v(xdut.xbq2.xs3.bns) v(xdut.xbq2.xs3.dpo) v(xdut.xbq2.xs3.dps) v(xdut.xbq2.xs3.dno) v(xdut.xbq2.xs3.dns)
