# ----------------------------------------------------------------------------
# synth.tcl    Slot sequencer synthesis to sg13g2 SPICE
# ----------------------------------------------------------------------------

set liberty  $::env(LIBERTY)
set cells    $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set out_dir  build/netlist
set raw      $out_dir/slot_seq.raw.spice
set stubs    $out_dir/slot_seq.stubs.v
set netlist  $out_dir/slot_seq.spice
set ports    {seq_clk rst_n slot_0 slot_1 slot_2 slot_3 clear
              out_slot_0 out_slot_1 out_valid vdd vss}

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang rtl/slot_seq.sv
yosys synth -top slot_seq -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert

# ----------------------------------------------------------------------------
# Cell pin order of the kit's SPICE
# ----------------------------------------------------------------------------

# read_liberty sorts a cell's pins by name, so write_spice would place them
# out of order. The cells are replaced by stubs that carry the SPICE order
# without the supply pins, which are appended below.
set pins [dict create]
set handle [open $cells r]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        dict set pins $name [string trim $rest]
    }
}
close $handle

set handle [open $stubs w]
dict for {name pinlist} $pins {
    if {[lrange $pinlist end-1 end] ne {VDD VSS}} {
        error "cell $name does not end in VDD VSS"
    }
    set signal [lrange $pinlist 0 end-2]
    if {[llength $signal] == 0} continue
    puts $handle "module $name ([join $signal {, }]);"
    foreach pin $signal { puts $handle "  inout $pin;" }
    puts $handle "endmodule"
}
close $handle

yosys read_verilog -lib -overwrite $stubs
yosys write_spice -pos vdd -neg vss $raw

# ----------------------------------------------------------------------------
# Subcircuit with supply pins
# ----------------------------------------------------------------------------

set handle [open $raw r]
set body {}
set nets {}
while {[gets $handle line] >= 0} {
    if {$line eq {} || [string index $line 0] eq {*}} continue
    if {![regexp {^X} $line]} {
        error "unexpected line in $raw: $line"
    }
    set fields [regsub -all {\.} $line _]
    set type   [lindex $fields end]
    if {![dict exists $pins $type]} {
        error "no SPICE subcircuit for $type"
    }
    set signal [lrange $fields 1 end-1]
    if {[llength $signal] != [llength [dict get $pins $type]] - 2} {
        error "pin count of $type in: $line"
    }
    foreach net $signal { dict set nets $net 1 }
    lappend body "[lindex $fields 0] $signal vdd vss $type"
}
close $handle

foreach port [lrange $ports 0 end-2] {
    if {![dict exists $nets $port]} {
        error "port $port is not connected in $raw"
    }
}

set handle [open $netlist w]
puts $handle "* slot_seq on sg13g2 standard cells, written by flow/synth.tcl"
puts $handle ".subckt slot_seq [join $ports]"
foreach line $body { puts $handle $line }
puts $handle ".ends slot_seq"
close $handle
