# ----------------------------------------------------------------------------
# crossings.tcl    Table of block benches at crossing corners
# ----------------------------------------------------------------------------

namespace eval crossings {}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Every table of the given kind ([[spec]] or [[corner]]) in a TOML file, as
# dicts of its plain keys. Stretch rows gate nothing, so they are left out.
proc crossings::tables {path kind} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set row {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside && [llength $row] > 0 && ![dict exists $row stretch]} {
                lappend rows $row
            }
            set row {}
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            continue
        }
        if {$inside && [regexp {^([a-z_]+)\s*=\s*"?([^"\[\{]*)"?\s*$} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {$inside && [llength $row] > 0 && ![dict exists $row stretch]} {
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no \[\[$kind\]\] tables in $path"
    }
    return $rows
}

proc crossings::limits {path} {
    set rows {}
    foreach row [tables $path spec] {
        if {[dict exists $row figure]} {lappend rows $row}
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

# Values of one signoff sim run as a dict of row name to its list of values
# (one a ramp, supply or sample), from the run's spec/values.csv. The exit
# status comes from the 'exit=N' line that the Makefile writes to its log.
proc crossings::figures {folder run} {
    set log [file join $folder $run.txt]
    if {![file readable $log]} {
        error "no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^exit=(\d+)$} $text -> status]} {
        error "no exit status in $log"
    }
    set figures {}
    set table [file join $folder $run spec values.csv]
    if {![file readable $table]} {
        return [list $status $figures]
    }
    set handle [open $table]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unknown header in $table"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unparsed line '$line' in $table"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "row $row is not a number ($value) in $table"
        }
        dict lappend figures $row $value
    }
    list $status $figures
}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

# One cell of the table for a row: its worst value over the run's ramps,
# supplies or samples, and whether it meets the limit. A row with no value
# is a failure, and says whether the run itself failed.
proc crossings::judge {status figures name limit} {
    if {![dict exists $figures $name]} {
        if {$status != 0} {
            return [list "no figure (run exit $status)" fail]
        }
        return [list "not printed" fail]
    }
    set values [dict get $figures $name]
    if {[dict exists $limit max]} {
        set value [tcl::mathfunc::max {*}$values]
    } else {
        set value [tcl::mathfunc::min {*}$values]
    }
    set verdict pass
    if {[dict exists $limit min] && $value < [dict get $limit min]} {set verdict fail}
    if {[dict exists $limit max] && $value > [dict get $limit max]} {set verdict fail}
    list [format %.4g $value] $verdict
}

# Table in Markdown over every bench and corner, one line a figure
proc crossings::table {folder limitsPath benches corners} {
    set rows [limits $limitsPath]
    set lines {}
    lappend lines "| Bench | Figure | Limit | [join $corners { | }] |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 3}]]"
    set failures 0
    foreach bench $benches {
        set wanted {}
        foreach row $rows {
            if {[string match "$bench.*" [dict get $row figure]]} {
                lappend wanted $row
            }
        }
        if {[llength $wanted] == 0} {
            error "no limit names a figure of bench $bench"
        }
        foreach row $wanted {
            set name [dict get $row name]
            set bound {}
            if {[dict exists $row min]} {lappend bound ">= [dict get $row min]"}
            if {[dict exists $row max]} {lappend bound "<= [dict get $row max]"}
            set cells {}
            foreach corner $corners {
                lassign [figures $folder $bench@$corner] status figures
                lassign [judge $status $figures [dict get $row name] $row] shown verdict
                if {$verdict eq "fail"} {
                    incr failures
                    set shown "$shown (missed)"
                }
                lappend cells $shown
            }
            lappend lines "| $bench | $name | [join $bound { and }] | [join $cells { | }] |"
        }
    }
    list [join $lines \n] $failures
}

# The committed document: the corners, then the figures
proc crossings::document {folder limitsPath configPath benches corners} {
    set known {}
    foreach corner [tables $configPath corner] {
        dict set known [dict get $corner name] $corner
    }
    set lines {}
    lappend lines "# Hunvox crossing corners" ""
    lappend lines "Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the three sign-off corners leave out. This file is written by \`make crossings\` (scripts/crossings.tcl) from those runs, and a run that failed or missed its limit is listed as such." ""
    lappend lines "The crossing corners are given in the following table." ""
    lappend lines "| Corner | Devices | Supply (V) | Temperature (C) | Passives |" "|---|---|---|---|---|"
    foreach name $corners {
        if {![dict exists $known $name]} {
            error "corner $name is not in $configPath"
        }
        set corner [dict get $known $name]
        set passives typical
        if {[dict exists $corner res]} {set passives [dict get $corner res]}
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives |"
    }
    lassign [table $folder $limitsPath $benches $corners] text failures
    lappend lines "" "The figures of each bench at those corners are given in the following table, worst over the bench's own sweeps, against the specification's limits." ""
    lappend lines $text ""
    if {$failures == 0} {
        lappend lines "Every figure met its limit at every crossing corner."
    } else {
        lappend lines "$failures figures missed their limits or did not run, and each is listed in signoff/pending."
    }
    list [join $lines \n] $failures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: crossings.tcl FOLDER LIMITS CONFIG BENCHES CORNERS"
        exit 2
    }
    if {[catch {crossings::document {*}$argv} result]} {
        puts stderr "crossings: $result"
        exit 1
    }
    lassign $result text failures
    puts $text
    puts stderr "crossing_failures = $failures"
}
