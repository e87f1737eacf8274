# flow/datasheet.tcl -- the block's datasheet from the measured figures.
#   tclsh flow/datasheet.tcl -kit sky130 -block latch [-build dir] [-out reports] [-png 1]
# Writes <out>/<block>-<kit>.md (and the layout PNG). Every number comes
# from a results file of the flow; nothing is typed here.

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] plot.tcl]
namespace eval ds {}

# The nominal corner: the kit's first PVT corner (tt, typ).
proc ds::nominal {} { lindex [flow::pvt_corners] 0 }

proc ds::results {args} { flow::read_results [file join [flow::dir {*}$args] results.tcl] }
proc ds::fmt {row v} { expr {[string is double -strict $v] ? [spec::show $row $v] : $v} }

# Transistors of the LVS netlist, flattened: name (instance path), model,
# W, L, m, terminals.
proc ds::devices {} {
    lmap device [flow::flat_devices [file join [flow::dir netlist] [flow::opt block]_lvs.spice]] {
        dict with device { format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $dev \
            [regsub {^.*__} $model {}] [format %g $w] [format %g $l] $m $d $g $s $b }
    }
}
proc ds::device_section {} {
    list "## Devices" "" "| device | model | W (um) | L (um) | m | D | G | S | B |" \
        "|---|---|---|---|---|---|---|---|---|" {*}[ds::devices] ""
}

# One line a row of the block measured at the given kind of corner (pvt or
# mc): the limit, each view and corner, the check's verdict.
proc ds::figure_table {kind} {
    set kit [flow::opt kit]
    set rows [spec::rows [list -block [flow::opt block] -corners $kind -kits $kit]]
    set pts [flow::row_points [lindex $rows 0] $kit]
    set head "| row | limit |"
    set rule "|---|---|"
    foreach p $pts { append head " [join $p { }] |"; append rule "---|" }
    append head " verdict |"; append rule "---|"
    set out [list $head $rule]
    lassign [check::run [flow::opt build] $rows $kit] fails lines
    foreach row $rows {
        set lim "[spec::limit_text $row]"
        set cells {}
        foreach p [check::points [flow::opt build] $row $kit] {
            lassign $p view corner v j
            lappend cells "[ds::fmt $row $v][expr {$j eq "miss" ? " **miss**" : ""}]"
        }
        set verdict [lindex [lsearch -inline -regexp $lines "^\\S+\\s+$row\\s"] 0]
        lappend out "| $row | $lim | [join $cells { | }] | $verdict |"
    }
    return $out
}

# The block's sign-off gate row of a bench and figure (rows with -corners
# none: DRC, LVS, ring, extraction sanity).
proc ds::gate_row {bench figure} {
    set r [spec::rows [list -block [flow::opt block] -corners none -bench $bench -figure $figure]]
    if {[llength $r] != 1} { error "datasheet: block [flow::opt block] has [llength $r] rows for $bench $figure" }
    return [lindex $r 0]
}
proc ds::signoff_table {} {
    set drc [ds::results drc]; set lvs [ds::results lvs]; set ring [ds::results ring]; set pxc [ds::results pexcheck]
    set g {{d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "none"} }}
    # Fractions to two decimals (a percentage for the match): the last
    # digits of a worst-case ratio are rounding noise of the extraction.
    set pct {{d k} { set v [expr {[dict exists $d $k] ? [dict get $d $k] : "none"}]; expr {[string is double -strict $v] ? [format "%.2f %%" [expr {100*$v}]] : $v} }}
    set two {{d k} { set v [expr {[dict exists $d $k] ? [dict get $d $k] : "none"}]; expr {[string is double -strict $v] ? [format %.2f $v] : $v} }}
    # A line for each gate the block has a row for (the C-DAC has no guard
    # ring and no wiring floor).
    set has {{bench figure} { llength [spec::rows [list -block [flow::opt block] -corners none -bench $bench -figure $figure]] }}
    set out [list "| check | result | limit |" "|---|---|---|" \
        "| Magic DRC, [kit::get magic_drc_style] | [apply $g $drc magic_errors] errors | [spec::limit_text [ds::gate_row drc magic_errors]] |" \
        "| KLayout DRC, [kit::get klayout_drc_name] | [apply $g $drc klayout_errors] errors | [spec::limit_text [ds::gate_row drc klayout_errors]] |" \
        "| Extraction sanity: R+C against C-only, worst signal net | [apply $pct $pxc cap_match] | [format "%.0f %%" [expr {100*[spec::get [ds::gate_row pexcheck cap_match] -max]}]] |"]
    if {[apply $has pexcheck cap_floor]} {
        lappend out "| Extraction sanity: signal-net wiring over the devices' own capacitance | [apply $two $pxc cap_floor] | [spec::limit_text [ds::gate_row pexcheck cap_floor]] |"
    }
    lappend out "| LVS, netgen against the xschem netlist | [apply $g $lvs mismatches] differences (unique match [apply $g $lvs unique], property errors [apply $g $lvs property_errors], pins differing [apply $g $lvs pin_diff]) | [spec::limit_text [ds::gate_row lvs mismatches]] |"
    if {[apply $has ring open_gates]} {
        lappend out "| Guard ring, Magic layer check | [apply $g $ring open_gates] of [apply $g $ring gates] gates outside a closed tap ring | [spec::limit_text [ds::gate_row ring open_gates]] |"
    }
    return $out
}

# The design sources the datasheet's figures were made from: every input
# recorded by the result files of the block's steps that lies in the
# schematics, layout scripts, the block's bench, the kit adapter or the
# corner table, with its md5 (the flow's scripts are left out: they make no
# design figure). A test holds the committed datasheet to the files as
# they are, so a datasheet made from older sources is refused.
proc ds::sources {} {
    set kit [flow::opt kit]; set block [flow::opt block]
    set base [file join [flow::opt build] $kit $block]
    set files [glob -nocomplain -directory $base {*}[lmap d {netlist layout drc lvs ring pex pexcheck} { file join $d results.tcl }]]
    lappend files {*}[glob -nocomplain -directory $base sim/*/*/results.tcl mc/*/ramp/n30/results.tcl]
    set keep [dict create]
    foreach f $files {
        set r [flow::read_results $f]
        if {![dict exists $r _inputs]} continue
        foreach pair [dict get $r _inputs] {
            lassign $pair path sum
            set rel [ds::design_source $path]
            if {$rel ne ""} { dict set keep $rel $sum }
        }
    }
    lmap rel [lsort [dict keys $keep]] { format "<!-- source %s %s -->" $rel [dict get $keep $rel] }
}
# A path's name relative to the project when it is a design source, else "".
proc ds::design_source {path} {
    set top $flow::top
    if {[string first $top/ $path] != 0} { return "" }
    set rel [string range $path [string length $top/] end]
    set kit [flow::opt kit]; set block [flow::opt block]
    foreach pat [list xschem/$kit/* layout/$kit/* benches/$block/* kits/$kit.tcl spec/corners.tcl] {
        if {[string match $pat $rel] && ![string match */datasheet.tcl $rel]} { return $rel }
    }
    return ""
}

proc ds::corner_table {} {
    set out [list "| corner | FET | R | C | T (C) | VDD (V) | extraction |" "|---|---|---|---|---|---|---|"]
    foreach c [spec::corner_names [flow::opt kit]] {
        set d [spec::corner_of [flow::opt kit] $c]
        lappend out "| $c | [dict get $d -fet][expr {[dict get $d -mismatch] ? " + mismatch" : ""}] | [dict get $d -res] | [dict get $d -cap] | [dict get $d -temp] | [dict get $d -vdd] | [dict get $d -rc]: [kit::extract_style [dict get $d -rc]] |"
    }
    return $out
}

flow::main {
    flow::setup $argv [dict create out [file join $flow::top reports] png 1]
    set kit [flow::opt kit]; set block [flow::opt block]
    source [file join $flow::top benches $block bench.tcl]
    # The block's own sections (its plots, tables and words) live beside
    # its bench: ds::body returns the Markdown lines.
    source [file join $flow::top benches $block datasheet.tcl]
    set out [file normalize [flow::opt out]]
    file mkdir $out
    set name $block-$kit
    set png $name-layout.png
    if {[flow::opt png]} {
        set plot::workdir [flow::dir datasheet]
        flow::run [flow::dir layout] png.log klayout -zz -r [file join $flow::top flow layout_png.py] \
            -rd gds=[file join [flow::dir layout] $block.gds] -rd png=[file join $out $png] -rd cell=$block \
            -rd lyp=[kit::get klayout_lyp]
    }
    set md [ds::body $out $name [flow::opt png]]
    lappend md "## Sign-off" ""
    lappend md {*}[ds::signoff_table] ""
    lappend md "## Corners" ""
    lappend md {*}[ds::corner_table] ""
    lappend md {*}[ds::device_section]
    set lay [ds::results layout]
    lappend md "## Layout" ""
    if {[dict exists $lay width_um]} {
        lappend md "Cell [dict get $lay width_um] x [dict get $lay height_um] um ([dict get $lay area_um2] um2), drawn by `layout/$kit/$block.tcl`." ""
    }
    lappend md "!\[layout\]($png)" ""
    lappend md {*}[ds::sources]
    flow::spit [file join $out $name.md] [join $md \n]
    puts [join [concat [ds::figure_table pvt] [lrange [ds::figure_table mc] 2 end]] \n]
    puts "datasheet: [file join $out $name.md]"
}
