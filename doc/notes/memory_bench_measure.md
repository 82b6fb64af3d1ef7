# Memory bench measures

## 1. Failure

In the first CI run the memory bench printed no figure at tt and ff_hot: ngspice answered 'no such vector as v(xdut.b1p,xdut.b1n)' for every differential .meas find on hierarchical nodes, and the crosstalk arithmetic in .control then had nothing to work on. The first mend, find par('v(a)-v(b)'), failed too, because .save keeps only the listed vectors and the par() expression is a vector of its own. Netlist .meas results are also not reachable as tran1.NAME after alterparam and reset.

## 2. Fix

The .control block runs the four levels in a foreach loop, measures each single-ended node with meas after each run, and writes one line a run to memory_runs.txt. scripts/post.tcl memory reads that table and prints crosstalk_db, overload_db and summing_min_v, with tests in scripts/tests/test_memory.tcl.
