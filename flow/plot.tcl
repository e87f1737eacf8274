# flow/plot.tcl -- small PNG line plots and histograms for the datasheets,
# in plain Tcl (zlib and binary are built in). No text is drawn: the
# Markdown caption gives the axes and the tick spacing.

namespace eval plot {
    variable colours {black {0 0 0} grey {200 200 200} blue {31 90 180} red {200 40 40}
                      green {30 140 60} orange {230 130 20}}
}

# A plot: size in pixels, data ranges, a frame and a tick grid.
proc plot::new {w h xmin xmax ymin ymax {xtick {}} {ytick {}}} {
    upvar #0 plot::pix pix
    array unset pix
    set p [dict create w $w h $h x0 $xmin x1 $xmax y0 $ymin y1 $ymax m 8]
    if {$xtick ne ""} {
        for {set x $xmin} {$x <= $xmax + 1e-12*abs($xmax)} {set x [expr {$x + $xtick}]} { plot::line $p grey $x $ymin $x $ymax }
    }
    if {$ytick ne ""} {
        for {set y $ymin} {$y <= $ymax + 1e-12*abs($ymax)} {set y [expr {$y + $ytick}]} { plot::line $p grey $xmin $y $xmax $y }
    }
    foreach {a b c d} [list $xmin $ymin $xmax $ymin $xmax $ymin $xmax $ymax $xmax $ymax $xmin $ymax $xmin $ymax $xmin $ymin] {
        plot::line $p black $a $b $c $d
    }
    return $p
}

proc plot::px {p x y} {
    dict with p {
        set px [expr {round($m + ($x - $x0) / double($x1 - $x0) * ($w - 2*$m - 1))}]
        set py [expr {round($h - 1 - $m - ($y - $y0) / double($y1 - $y0) * ($h - 2*$m - 1))}]
    }
    list $px $py
}

proc plot::dot {colour x y} {
    upvar #0 plot::pix pix
    set pix($x,$y) [dict get $plot::colours $colour]
}

# A straight line in data units (Bresenham between the pixel ends).
proc plot::line {p colour xa ya xb yb} {
    lassign [plot::px $p $xa $ya] x0 y0
    lassign [plot::px $p $xb $yb] x1 y1
    set dx [expr {abs($x1-$x0)}]; set dy [expr {-abs($y1-$y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]; set sy [expr {$y0 < $y1 ? 1 : -1}]
    set err [expr {$dx + $dy}]
    while 1 {
        plot::dot $colour $x0 $y0
        if {$x0 == $x1 && $y0 == $y1} break
        set e2 [expr {2*$err}]
        if {$e2 >= $dy} { incr err $dy; incr x0 $sx }
        if {$e2 <= $dx} { incr err $dx; incr y0 $sy }
    }
}

proc plot::curve {p colour xs ys} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        plot::line $p $colour [lindex $xs $i-1] [lindex $ys $i-1] [lindex $xs $i] [lindex $ys $i]
    }
}

# Histogram bars of values into bins of width $bin starting at xmin.
proc plot::histogram {p colour values bin} {
    set counts [dict create]
    foreach v $values { dict incr counts [expr {int(floor(($v - [dict get $p x0]) / $bin))}] }
    dict for {k n} $counts {
        set xa [expr {[dict get $p x0] + $k*$bin}]; set xb [expr {$xa + $bin}]
        for {set y 0} {$y < $n} {incr y} {
            foreach x [list $xa $xb] { plot::line $p $colour $x $y $x [expr {$y+1}] }
            plot::line $p $colour $xa [expr {$y+1}] $xb [expr {$y+1}]
        }
    }
}

proc plot::chunk {type data} {
    set body $type$data
    binary format Ia*I [string length $data] $body [zlib crc32 $body]
}

proc plot::write {p file} {
    upvar #0 plot::pix pix
    set w [dict get $p w]; set h [dict get $p h]
    set raw {}
    set white [binary format ccc -1 -1 -1]
    for {set y 0} {$y < $h} {incr y} {
        append raw \x00
        for {set x 0} {$x < $w} {incr x} {
            if {[info exists pix($x,$y)]} { append raw [binary format ccc {*}$pix($x,$y)] } else { append raw $white }
        }
    }
    set f [open $file wb]
    puts -nonewline $f "\x89PNG\r\n\x1a\n"
    puts -nonewline $f [plot::chunk IHDR [binary format IIccccc $w $h 8 2 0 0 0]]
    puts -nonewline $f [plot::chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $f [plot::chunk IEND ""]
    close $f
}
