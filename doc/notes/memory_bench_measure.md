# Memory bench measures

## 1. Failures

In the first CI run the memory bench printed no figure at tt and ff_hot: ngspice answered 'no such vector as v(xdut.b1p,xdut.b1n)' for every differential .meas find on hierarchical nodes, because .save keeps only the listed vectors. With the sequencer co-simulated, the bench can no longer run its four levels in one deck, because Icarus runs once a process. In the first co-simulated run at tt, channel 23's outputs were measured on each side and subtracted in the post, and meas prints seven digits, so the differences came out in steps of 0.1 uV. The overload runs at twice full scale then found no operating point: every stepping method failed and the transient operating point stopped with 'timestep too small'.

## 2. Fixes

The deck runs level 0.5, and scripts/post.tcl memory runs copies of the assembled deck at -0.5, 1 and -1, each checked like the first. Each OTA's differential output is formed as a vector in ngspice before meas prints it, so the figure keeps its seven digits. The crosstalk figure is printed as soon as the two full-scale runs are in, before the overload runs. The overload runs' operating point is still open.
