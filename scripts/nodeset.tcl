# ----------------------------------------------------------------------------
# nodeset.tcl    Starting guesses from a converged whole-circuit run
# ----------------------------------------------------------------------------

# Reads the initial transient solution that ngspice prints in a batch run
# and writes one .nodeset a node, scaled with vdd from the run's supply.
# Nodes that a preset sets by .ic and the bench's own sources are left out.

namespace eval nodeset {
    variable sources {vdd clk_source rst_n inp_source inn_source}
}

proc nodeset::solution {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set at [string first "Initial Transient Solution" $text]
    if {$at < 0} {
        error "$path holds no initial transient solution"
    }
    set nodes {}
    foreach line [lrange [split [string range $text $at end] \n] 3 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            if {[dict size $nodes] > 0} {
                break
            }
            continue
        }
        lassign $words name value
        if {[string match *#* $name] || ![string is double -strict $value]} {
            continue
        }
        dict set nodes $name $value
    }
    if {[dict size $nodes] == 0} {
        error "$path: the initial transient solution holds no node"
    }
    return $nodes
}

proc nodeset::ic_nodes {paths} {
    set nodes {}
    foreach path $paths {
        set handle [open $path r]
        foreach name [regexp -all -inline {v\(([^)]+)\)} [read $handle]] {
            dict set nodes $name 1
        }
        close $handle
    }
    return $nodes
}

proc nodeset::lines {nodes skip supply} {
    variable sources
    set lines {}
    dict for {name value} $nodes {
        if {[dict exists $skip v($name)] || $name in $sources} {
            continue
        }
        lappend lines [format ".nodeset v(%s)={vdd*%.6g}" $name [expr {$value/$supply}]]
    }
    return $lines
}

# nodeset.tcl LOG OUTPUT IC...
if {[info exists argv0] && [file tail $argv0] eq "nodeset.tcl"} {
    if {[llength $argv] < 3 || [catch {
        lassign $argv log output
        set nodes [nodeset::solution $log]
        if {![dict exists $nodes vdd]} {
            error "$log gives no vdd"
        }
        set lines [nodeset::lines $nodes [nodeset::ic_nodes [lrange $argv 2 end]] [dict get $nodes vdd]]
        set handle [open $output w]
        puts $handle "* ----------------------------------------------------------------------------"
        puts $handle "* [file tail $output]    Starting guesses of the whole front end"
        puts $handle "* ----------------------------------------------------------------------------"
        puts $handle ""
        puts $handle "* Written by scripts/nodeset.tcl from the tone preset's run at tt. A guess"
        puts $handle "* on a node that no longer exists stops ngspice, so the file is written"
        puts $handle "* again after a change of a block's nets."
        puts $handle [join $lines \n]
        close $handle
    } message]} {
        puts stderr "nodeset: [expr {[info exists message] ? $message : {usage: nodeset.tcl LOG OUTPUT IC...}}]"
        exit 1
    }
}
