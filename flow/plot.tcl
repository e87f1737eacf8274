# flow/plot.tcl -- datasheet plots drawn by gnuplot (Debian's gnuplot-nox):
# labelled axes with units, a legend and a title on every plot. The data go
# to plain files beside the picture's gnuplot script, so a plot can be
# re-drawn or read by hand.

namespace eval plot {
    variable workdir ""   ;# where data and scripts go (the picture's folder if "")
}

# The data and script files of a picture: in workdir, named after it.
proc plot::base {png} {
    variable workdir
    set d [expr {$workdir eq "" ? [file dirname $png] : $workdir}]
    file mkdir $d
    file join $d [file rootname [file tail $png]]
}

# Write columns (lists of equal length) to a whitespace data file.
proc plot::data {file columns} {
    set f [open $file w]
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        puts $f [join [lmap c $columns { lindex $c $i }] " "]
    }
    close $f
}

proc plot::quote {s} { return "\"[string map {\" \\\"} $s]\"" }

# Run a gnuplot script that draws into png; an error when no picture came.
proc plot::run {png script} {
    set gp [plot::base $png].gp
    set f [open $gp w]
    puts $f "set terminal pngcairo size 720,400 enhanced font 'Sans,10'"
    puts $f "set output [plot::quote $png]"
    puts $f $script
    close $f
    file delete -force $png
    if {[catch {exec gnuplot $gp 2>@1} err]} { error "gnuplot failed on $gp: $err" }
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png ($gp)" }
    return $png
}

# Line plot. series: list of {legend xs ys ?style?}.
proc plot::lines {png title xlabel ylabel series {extra {}}} {
    plot::series $png $title $xlabel $ylabel $series lines "lw 2" [list "set grid" "set key outside right" {*}$extra]
}

# One curve or marker set a series, each from a data file of its own:
# `with` gnuplot's plot style (lines, points), defstyle a series' options
# when it gives none, setup the lines before the plot command.
proc plot::series {png title xlabel ylabel series with defstyle setup} {
    set base [plot::base $png]
    set cmds {}
    set i 0
    foreach s $series {
        lassign $s legend xs ys style
        if {$style eq ""} { set style $defstyle }
        set dat $base.[string index $with 0][incr i].dat
        plot::data $dat [list $xs $ys]
        lappend cmds "[plot::quote $dat] using 1:2 with $with $style title [plot::quote $legend]"
    }
    plot::run $png [join [list "set title [plot::quote $title]" "set xlabel [plot::quote $xlabel]" \
        "set ylabel [plot::quote $ylabel]" {*}$setup "plot [join $cmds {, }]"] \n]
}

# Histogram of several sets of values in bins of width bin (stacked side by
# side as outlined boxes). series: list of {legend values}.
proc plot::histogram {png title xlabel ylabel series bin {extra {}}} {
    set base [plot::base $png]
    set cmds {}
    set i 0
    foreach s $series {
        lassign $s legend values
        set counts [dict create]
        foreach v $values { dict incr counts [expr {int(floor($v / $bin))}] }
        set xs {}; set ys {}
        foreach k [lsort -integer [dict keys $counts]] {
            lappend xs [expr {($k + 0.5) * $bin}]; lappend ys [dict get $counts $k]
        }
        set dat $base.h[incr i].dat
        plot::data $dat [list $xs $ys]
        lappend cmds "[plot::quote $dat] using 1:2 with boxes fs transparent solid 0.35 title [plot::quote $legend]"
    }
    plot::run $png [join [list "set title [plot::quote $title]" "set xlabel [plot::quote $xlabel]" \
        "set ylabel [plot::quote $ylabel]" "set grid" "set key outside right" "set boxwidth [expr {0.9*$bin}]" \
        "set yrange \[0:*\]" {*}$extra "plot [join $cmds {, }]"] \n]
}

# Scatter plot: one marker a point. series: list of {legend xs ys ?style?}
# (style: gnuplot's point options, "pt 5 ps 1" by default).
proc plot::points {png title xlabel ylabel series {extra {}}} {
    plot::series $png $title $xlabel $ylabel $series points "pt 5 ps 1" [list "set key outside right" {*}$extra]
}
