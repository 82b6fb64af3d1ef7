# ----------------------------------------------------------------------------
# plot.tcl    PNG plots drawn by gnuplot
# ----------------------------------------------------------------------------

namespace eval plot {
    variable width  800
    variable height 400
}

# series: list of {xs ys label style}, style lines or points. Every plot has
# a title and labelled axes with units.
proc plot::png {path series title xlabel ylabel} {
    variable width
    variable height
    if {[llength $series] == 0} {
        error "nothing to plot"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    foreach text [list $title $xlabel $ylabel] {
        if {[string trim $text] eq ""} {
            error "a plot needs a title and both axis labels"
        }
    }
    set base [file rootname $path]
    set commands [list \
        "set terminal pngcairo size $width,$height" \
        "set output '$path'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set key outside right"]
    set plots {}
    set index 0
    foreach one $series {
        lassign $one xs ys label style
        if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
            error "a series needs two or more points with one y for each x"
        }
        set data $base.$index.dat
        set handle [open $data w]
        foreach x $xs y $ys {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                close $handle
                error "'$x $y' is no pair of numbers"
            }
            puts $handle "$x $y"
        }
        close $handle
        set with [expr {$style eq "points" ? "points pt 7 ps 0.8" : "lines lw 1"}]
        lappend plots "'$data' using 1:2 with $with title '$label'"
        incr index
    }
    lappend commands "plot [join $plots {, }]"
    set script $base.gp
    set handle [open $script w]
    puts $handle [join $commands \n]
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    return $path
}
