# ----------------------------------------------------------------------------
# cosim_netlist.tcl    Slot sequencer gate netlist for Icarus
# ----------------------------------------------------------------------------

# Same synthesis steps as flow/synth.tcl, written as Verilog on the kit's
# cell names. The cell count of each type is checked against the SPICE
# netlist, so both views hold the same gates.

set liberty $::env(LIBERTY)
set spice   build/netlist/slot_seq.spice
set netlist build/cosim/slot_seq.v

yosys read_liberty -lib $liberty
yosys read_slang rtl/slot_seq.sv
yosys synth -top slot_seq -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys write_verilog -noattr $netlist

# ----------------------------------------------------------------------------
# Cell counts against the SPICE netlist
# ----------------------------------------------------------------------------

proc cell_counts {file pattern} {
    set counts [dict create]
    set handle [open $file r]
    while {[gets $handle line] >= 0} {
        if {[regexp $pattern $line -> cell]} {
            dict incr counts $cell
        }
    }
    close $handle
    return [lsort -stride 2 -index 0 $counts]
}

set verilog_cells [cell_counts $netlist {^\s*(sg13g2_\w+)\s+\S+\s*\(}]
set spice_cells   [cell_counts $spice {^X\S*\s.*\s(sg13g2_\w+)\s*$}]
if {$verilog_cells ne $spice_cells} {
    error "cells differ: verilog {$verilog_cells} spice {$spice_cells}"
}
if {[dict size $verilog_cells] == 0} {
    error "no cells in $netlist"
}
