# slot_seq pin order in the SPICE netlist

## 1. Failure

The first netlist written by write_spice connected every standard cell in the wrong pin order. read_liberty creates the cell ports sorted by name (A before Y, CLK D Q RESET_B), while the kit's SPICE subcircuits put the output first (Y A, Q CLK D RESET_B). write_spice places nets in the order of the cell module, so sg13g2_inv_1 got its input on Y. The Liberty cells also carry no supply pins.

## 2. Fix

flow/synth.tcl reads the .subckt lines of the kit's standard-cell SPICE and replaces the Liberty cells with blackbox stubs in that order, without VDD and VSS, before write_spice. It then appends vdd vss to every instance and writes the subcircuit header in the port order of slot_seq. The script stops when a cell has no SPICE subcircuit, when a pin count differs, or when a port of slot_seq is left unconnected.
