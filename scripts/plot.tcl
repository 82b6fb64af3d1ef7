# ----------------------------------------------------------------------------
# plot.tcl    Small PNG line plots without a plotting package
# ----------------------------------------------------------------------------

namespace eval plot {
    variable width  640
    variable height 320
    variable margin 24
    variable colours {{0 0 0} {200 30 30} {30 110 200} {40 150 60} {150 90 20}}
}

# series: list of {xs ys}, each drawn in its own colour over shared axes
proc plot::png {path series} {
    variable width
    variable height
    variable margin
    variable colours
    if {[llength $series] == 0} {
        error "nothing to plot"
    }
    set xmin Inf
    set xmax -Inf
    set ymin Inf
    set ymax -Inf
    foreach one $series {
        lassign $one xs ys
        if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
            error "a series needs two or more points with one y for each x"
        }
        foreach x $xs y $ys {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "the point ($x, $y) is no pair of numbers"
            }
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x)}]
            set ymin [expr {min($ymin, $y)}]
            set ymax [expr {max($ymax, $y)}]
        }
    }
    if {$xmax == $xmin} {set xmax [expr {$xmin + 1}]}
    if {$ymax == $ymin} {set ymax [expr {$ymin + 1}]}

    # white canvas, frame and zero line
    set pixels [lrepeat [expr {$width*$height}] {255 255 255}]
    set left $margin
    set right [expr {$width - $margin}]
    set top $margin
    set bottom [expr {$height - $margin}]
    foreach {x0 y0 x1 y1} [list $left $top $right $top $right $top $right $bottom \
                               $right $bottom $left $bottom $left $bottom $left $top] {
        line pixels $x0 $y0 $x1 $y1 {120 120 120}
    }
    if {$ymin < 0 && $ymax > 0} {
        set zero [expr {$bottom - (0 - $ymin)/($ymax - $ymin)*($bottom - $top)}]
        line pixels $left $zero $right $zero {200 200 200}
    }

    set index 0
    foreach one $series {
        lassign $one xs ys
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set previous {}
        foreach x $xs y $ys {
            set px [expr {$left + ($x - $xmin)/($xmax - $xmin)*($right - $left)}]
            set py [expr {$bottom - ($y - $ymin)/($ymax - $ymin)*($bottom - $top)}]
            if {$previous ne {}} {
                line pixels {*}$previous $px $py $colour
            }
            set previous [list $px $py]
        }
        incr index
    }
    write $path $pixels
}

# Bresenham line into the pixel list
proc plot::line {name x0 y0 x1 y1 colour} {
    variable width
    variable height
    upvar 1 $name pixels
    set x0 [expr {int(round($x0))}]
    set y0 [expr {int(round($y0))}]
    set x1 [expr {int(round($x1))}]
    set y1 [expr {int(round($y1))}]
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {-abs($y1 - $y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set error [expr {$dx + $dy}]
    while 1 {
        if {$x0 >= 0 && $x0 < $width && $y0 >= 0 && $y0 < $height} {
            lset pixels [expr {$y0*$width + $x0}] $colour
        }
        if {$x0 == $x1 && $y0 == $y1} {
            break
        }
        set twice [expr {2*$error}]
        if {$twice >= $dy} {
            incr error $dy
            incr x0 $sx
        }
        if {$twice <= $dx} {
            incr error $dx
            incr y0 $sy
        }
    }
}

proc plot::chunk {type data} {
    set body $type$data
    binary format Ia*I [string length $data] $body [zlib crc32 $body]
}

# 8-bit RGB, no interlace, filter 0 on every row
proc plot::write {path pixels} {
    variable width
    variable height
    set raw ""
    for {set y 0} {$y < $height} {incr y} {
        append raw \x00
        foreach pixel [lrange $pixels [expr {$y*$width}] [expr {($y + 1)*$width - 1}]] {
            append raw [binary format ccc {*}$pixel]
        }
    }
    set handle [open $path wb]
    puts -nonewline $handle \x89PNG\r\n\x1a\n
    puts -nonewline $handle [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    puts -nonewline $handle [chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $handle [chunk IEND ""]
    close $handle
}
