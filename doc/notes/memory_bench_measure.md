# Memory bench measures

## 1. Failure

In the first CI run the memory bench printed no figure at tt and ff_hot: ngspice answered 'no such vector as v(xdut.b1p,xdut.b1n)' for every differential .meas find on hierarchical nodes, and the crosstalk arithmetic in .control then had nothing to work on.

## 2. Fix

Each differential value is measured as find par('v(a)-v(b)'), which ngspice accepts on hierarchical nodes.
