# flow/layout.tcl -- draw the block's layout in Magic and write it out.
#   tclsh flow/layout.tcl -kit sky130 -block latch [-build dir]
# One Magic session sources layout/<kit>/<block>.tcl, draws the cell
# (layout::draw) and saves <block>.mag and <block>.gds in
# build/<kit>/<block>/layout/. The step takes no fault: a planted fault is
# a patch of a copy's layout script (tests/cases/), drawn by this same step.

source [file join [file dirname [info script]] lib.tcl]
namespace eval layout {}

# Zero the dates GDS carries in its BGNLIB and BGNSTR records (Magic's
# `gds datestamp` fixes only one of the two): the same drawing then gives
# the same file, byte for byte, and the results made from it stay fresh.
proc layout::gds_clear_dates {file} {
    set f [open $file rb]; set data [read $f]; close $f
    set at 0
    set n [string length $data]
    while {$at + 4 <= $n} {
        binary scan $data @${at}Su len
        binary scan $data @[expr {$at+2}]cu rec
        if {$len < 4} break
        # 0x01 BGNLIB, 0x05 BGNSTR: twelve 2-byte date fields.
        if {$rec == 0x01 || $rec == 0x05} {
            set data [string replace $data [expr {$at+4}] [expr {$at+$len-1}] [string repeat \0 [expr {$len-4}]]]
        }
        incr at $len
    }
    set f [open $file wb]; puts -nonewline $f $data; close $f
}

# A layout script and every script it names, recursively: those of its
# own folder (the kit's) and those of layout/ shared by the kits (the
# C-DAC's common-centroid pattern).
proc layout::sources {script {seen {}}} {
    lappend seen $script
    set text [flow::slurp $script]
    foreach f [concat [glob -directory [file dirname $script] *.tcl] \
                   [glob -nocomplain -directory [file join $flow::top layout] *.tcl]] {
        if {$f in $seen} continue
        if {[string first [file tail $f] $text] >= 0} { set seen [layout::sources $f $seen] }
    }
    return $seen
}

flow::main {
    flow::setup $argv
    set kit [flow::opt kit]; set block [flow::opt block]
    set script [file join $flow::top layout $kit $block.tcl]
    if {![file exists $script]} { error "no layout script $script" }
    set dir [flow::dir layout]
    # The block's script and the kit's layout scripts it names (sources),
    # and theirs in turn: the shared procs of cells.tcl.
    flow::inputs [layout::sources $script]
    # Magic loads an existing <block>.mag from its folder instead of making
    # a new cell: clear the outputs of an earlier run first.
    foreach f [list $block.mag $block.gds results.tcl] { file delete -force [file join $dir $f] }

    # The Magic script: values first (as Tcl words), then the fixed body.
    set vars ""
    foreach {k v} [list kittcl [file join $flow::top kits kit.tcl] kit $kit script $script \
                       block $block dir $dir] {
        append vars [list set $k $v] \n
    }
    set body $vars
    append body {
        source $kittcl
        kit::load $kit
        source $script
        units internal
        load $block -quiet
        if {[cellname list self] ne $block} { error "edit cell is [cellname list self], not $block" }
        # A new cell is empty: anything else was found on Magic's library path.
        select top cell
        if {[box values] ne {0 0 1 1}} { error "a cell $block already exists on Magic's path" }
        select clear
        layout::draw
        # Size from the saved geometry.
        select top cell
        units internal
        set grid [kit::get grid_um]
        puts "BBOX-UM [lmap v [box values] {expr {$v * $grid}}]"
        # Magic runs in $dir; a path in `save` would become the cell's name.
        save $block
        # A fixed date: the same drawing gives the same GDS, so the results
        # made from it stay fresh when the layout is only redrawn.
        gds datestamp 0
        gds write $block.gds
    }
    set log [flow::magic $dir layout $body]
    foreach f [list $block.mag $block.gds] {
        if {![file exists [file join $dir $f]]} { error "layout: Magic wrote no $f (see $dir/layout.log)" }
    }
    layout::gds_clear_dates [file join $dir $block.gds]
    if {![regexp {BBOX-UM ([-0-9.e]+) ([-0-9.e]+) ([-0-9.e]+) ([-0-9.e]+)} $log -> x1 y1 x2 y2]} {
        error "layout: no cell size in $dir/layout.log"
    }
    set w [format %.3f [expr {$x2 - $x1}]]; set h [format %.3f [expr {$y2 - $y1}]]
    flow::write_results [file join $dir results.tcl] [dict create width_um $w height_um $h \
        area_um2 [format %.2f [expr {$w * $h}]]]
    puts "layout: $dir/$block.mag $dir/$block.gds (${w} x ${h} um)"
}
