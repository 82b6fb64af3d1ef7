# ----------------------------------------------------------------------------
# slot_seq.sdc    Slot sequencer constraints at the master period
# ----------------------------------------------------------------------------

# The platform's synthesis reads the period from a variable of this name.
set clk_period 23990.0
set step       20.0

create_clock -name seq_clk -period $clk_period [get_ports seq_clk]

# ----------------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.02 [all_outputs]
set_max_fanout   8    [current_design]

# The slot bus and clear must settle within a third of the shortest boundary
# step after seq_clk, because each step is at least three times the delay of
# the logic and the slot drivers.
set_output_delay -clock seq_clk -max [expr {$clk_period - $step / 3.0}] [all_outputs]
set_output_delay -clock seq_clk -min 0.0                                [all_outputs]

# The system must release rst_n at least one boundary step away from a rising
# seq_clk, so recovery and removal are checked against that window.
set_input_delay  -clock seq_clk -max [expr {$clk_period - $step}] [get_ports rst_n]
set_input_delay  -clock seq_clk -min $step                        [get_ports rst_n]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
