# ----------------------------------------------------------------------------
# flow.tcl    Slot sequencer through the stock ORFS flow
# ----------------------------------------------------------------------------

namespace eval flow {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable design   slot_seq
    variable platform ihp-sg13g2
    variable cores    2

    # rules that a complete run of the kit's deck lists, clean or not
    variable rules    {Act.a Cnt.c M1.b M5.a TM2.a LU.a NW.a Pin.a}
}

proc flow::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a command's output goes to its log, and its last lines to the error
proc flow::run {log args} {
    if {[catch {exec {*}$args >$log 2>@1} message]} {
        set tail [lrange [split [string trimright [slurp $log]] \n] end-15 end]
        error "[lindex $args 0] failed, see $log\n[join $tail \n]"
    }
}

# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

# 'NAME: value' lines of the flow's print- targets
proc flow::variable_value {text name} {
    set found [regexp -all -inline -line "^$name: *(.*)\$" $text]
    if {[llength $found] != 2} {
        error "the flow printed $name [expr {[llength $found] / 2}] times, not once"
    }
    set value [string trim [lindex $found 1]]
    if {$value eq {}} {
        error "the flow gives no $name"
    }
    return $value
}

# The router's count after its last iteration must match its final report.
proc flow::route_violations {log report} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $log]
    if {[llength $counts] == 0} {
        error "the routing log gives no violation count"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "routing violation count '$count' is no count"
    }
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the router counts $count violations and its report lists $listed"
    }
    return [scan $count %d]
}

# items of the kit's merged KLayout report, once the run has ended
proc flow::klayout_violations {database log required} {
    if {![regexp -line {Total DRC Run time} $log]} {
        error "the KLayout DRC run did not finish"
    }
    if {![regexp {<report-database>.*</report-database>} $database]} {
        error "the KLayout DRC report is no report database"
    }
    foreach rule $required {
        if {![regexp "<name>'?[string map {. \\.} $rule]'?</name>" $database]} {
            error "the KLayout DRC report lacks rule $rule"
        }
    }
    return [regexp -all {<item>} $database]
}

# 'slack CHECK CORNER VALUE' lines of slack.tcl, worst over slow and fast
proc flow::worst_slack {text check} {
    set worst {}
    foreach corner {slow fast} {
        set found [regexp -all -inline -line "^slack $check $corner (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "$check slack at $corner printed [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value] || abs($value) > 1e6} {
            error "$check slack at $corner is '$value', no finite time"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Flow, DRC and timing
# ----------------------------------------------------------------------------

proc flow::main {arguments} {
    variable root
    variable design
    variable platform
    variable cores
    variable rules

    if {[llength $arguments] > 1} {
        error "usage: flow.tcl \[RUN_FOLDER\]"
    }
    set folder [file normalize [lindex [concat $arguments build/flow] 0]]
    set home /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)]} {
        set home $::env(FLOW_HOME)
    }
    if {![file readable $home/Makefile]} {
        error "no ORFS Makefile in $home"
    }

    # An outer make's flags and jobserver must not reach the flow's make, and
    # Yosys's abc hangs where TMPDIR is long.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set ::env(TMPDIR) /tmp

    file delete -force $folder
    file mkdir $folder
    set orfs [list make -f $home/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                  WORK_HOME=$folder NUM_CORES=$cores]

    run $folder/flow.log {*}$orfs finish
    set results $folder/results/$platform/$design/base
    set logs    $folder/logs/$platform/$design/base
    set reports $folder/reports/$platform/$design/base
    foreach name {6_final.gds 6_final.odb 6_final.spef} {
        if {![file exists $results/$name]} {
            error "the flow wrote no $name"
        }
    }

    # router
    set routed [route_violations [slurp $logs/5_2_route.log] [slurp $reports/5_route_drc.rpt]]

    # The kit's global density minimums bound a whole die and are left to the
    # chip's fill. run_drc.py exits 1 on violations, so its log and merged
    # report decide.
    set deck $::env(PDK_ROOT)/$platform/libs.tech/klayout/tech/drc/run_drc.py
    catch {exec python3 $deck --path=$results/6_final.gds --topcell=$design \
               --run_dir=$folder/drc --mp=$cores --no_density >$folder/drc.log 2>@1}
    set databases [glob -nocomplain -directory $folder/drc *_full.lyrdb]
    if {[llength $databases] != 1} {
        error "the KLayout DRC wrote [llength $databases] merged reports, not one; see $folder/drc.log"
    }
    set drawn [klayout_violations [slurp [lindex $databases 0]] [slurp $folder/drc.log] $rules]

    # timing
    run $folder/print.log {*}$orfs print-SLOW_LIB_FILES print-FAST_LIB_FILES
    set printed [slurp $folder/print.log]
    set ::env(FLOW_RESULTS)   $results
    set ::env(FLOW_SDC)       $root/flow/slot_seq.sdc
    set ::env(SLOW_LIB_FILES) [variable_value $printed SLOW_LIB_FILES]
    set ::env(FAST_LIB_FILES) [variable_value $printed FAST_LIB_FILES]
    run $folder/slack.log openroad -no_splash -exit $root/flow/slack.tcl
    set timing [slurp $folder/slack.log]
    set setup  [worst_slack $timing setup]
    set hold   [worst_slack $timing hold]

    puts "violations = [expr {$routed + $drawn}]"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
