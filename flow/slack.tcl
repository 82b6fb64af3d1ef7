# ----------------------------------------------------------------------------
# slack.tcl    Routed slot sequencer slack at slow and fast
# ----------------------------------------------------------------------------

# flow.tcl sets FLOW_RESULTS, FLOW_SDC and the platform's Liberty lists

set corners {slow fast}

define_corners {*}$corners
foreach corner $corners {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db   $::env(FLOW_RESULTS)/6_final.odb
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# check_setup returns 1 when clean
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

# ----------------------------------------------------------------------------
# Worst path of each check and corner
# ----------------------------------------------------------------------------

foreach {check delay} {setup max hold min} {
    foreach corner $corners {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
        if {[llength $paths] == 0} {
            error "no $check path at $corner"
        }
        set worst {}
        foreach path $paths {
            set slack [$path slack]
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
        puts [format "slack %s %s %s" $check $corner [sta::format_time $worst 4]]
    }
}
