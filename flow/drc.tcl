# flow/drc.tcl -- design-rule check of the block's layout with both decks.
#   tclsh flow/drc.tcl -kit sky130 -block latch [-build dir]
# Magic: a fresh session loads <block>.mag, sets the kit's full DRC style and
# checks the whole cell (Magic counts only under the box, so the box is the
# cell). KLayout: the kit's deck on <block>.gds, counting <item> elements of
# the report. Writes build/<kit>/<block>/drc/results.tcl:
#   magic_errors   N | fail     klayout_errors   N | fail
# `fail` when a tool gave no count (never 0 for a missing answer).

source [file join [file dirname [info script]] lib.tcl]
namespace eval drc {}

# Magic's count, or "fail" with the reason printed.
proc drc::magic {dir lay block} {
    # Subcells too: every .mag the layout step wrote (a hierarchical cell).
    foreach m [glob -nocomplain -directory $lay *.mag] { file copy -force $m [file join $dir [file tail $m]] }
    set body [string cat [list set block $block] \n [list set style [kit::get magic_drc_style]] \n {
        load $block -quiet
        if {[cellname list self] ne $block} { error "could not load $block" }
        select top cell
        units internal
        lassign [box values] x1 y1 x2 y2
        # An empty cell (a missing file makes a new one) must not pass.
        if {$x2 <= $x1 || $y2 <= $y1} { error "$block is empty" }
        drc style $style
        drc check
        drc catchup
        # `drc list count total` counts merged error areas; the listing
        # gives one box per error. Report the larger, never the smaller.
        set total [drc list count total]
        set boxes 0
        foreach {why list} [drc listall why] {
            puts "MAGIC-DRC-RULE [llength $list] $why"
            incr boxes [llength $list]
        }
        puts "MAGIC-DRC-COUNT [expr {max($total, $boxes)}]"

    }]
    if {[catch {flow::magic $dir drc_magic $body} log]} {
        puts "drc: magic: $log"
        return fail
    }
    if {![regexp {(?n)^MAGIC-DRC-COUNT (\d+)$} $log -> n]} {
        puts "drc: magic gave no count (see $dir/drc_magic.log)"
        return fail
    }
    foreach line [regexp -all -inline {(?n)^MAGIC-DRC-RULE .*$} $log] { puts "  magic: [string range $line 15 end]" }
    return $n
}

# KLayout's count from the kit deck's reports (one file on SKY130, one per
# rule table on SG13G2), or "fail" when there is none.
proc drc::klayout {dir lay block} {
    set rundir [file join $dir klayout]
    file delete -force $rundir
    file mkdir $rundir
    flow::run $dir drc_klayout.log {*}[kit::klayout_drc_cmd [file join $lay $block.gds] $block $rundir]
    set reports [kit::klayout_drc_reports $rundir]
    if {![llength $reports]} {
        puts "drc: klayout wrote no report (see $dir/drc_klayout.log)"
        return fail
    }
    set n 0
    set per [dict create]
    foreach report $reports {
        set text [flow::slurp $report]
        if {![regexp {<report-database>} $text]} {
            puts "drc: $report is not a report database"
            return fail
        }
        incr n [llength [regexp -all -inline {<item>} $text]]
        # Per-rule counts for the log: each item names its category.
        foreach chunk [lrange [split [string map [list <item> \x01] $text] \x01] 1 end] {
            if {[regexp {<category>'?([^<']*)'?</category>} $chunk -> c]} { dict incr per $c }
        }
    }
    dict for {c k} $per { puts "  klayout: $k $c" }
    puts "drc: klayout read [llength $reports] report(s)"
    return $n
}

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set lay [flow::dir layout]
    set dir [flow::dir drc]
    file delete -force [file join $dir results.tcl]
    foreach f [list $block.mag $block.gds] {
        if {![file exists [file join $lay $f]]} {
            flow::write_results [file join $dir results.tcl] [dict create magic_errors fail klayout_errors fail]
            error "drc: no $lay/$f (run the layout step)"
        }
    }
    flow::inputs [list {*}[glob -nocomplain -directory $lay *.mag] [file join $lay $block.gds]] [list [file join $lay results.tcl]]
    set m [drc::magic $dir $lay $block]
    set k [drc::klayout $dir $lay $block]
    flow::write_results [file join $dir results.tcl] [dict create magic_errors $m klayout_errors $k]
    puts "drc: magic_errors $m klayout_errors $k ($dir/results.tcl)"
}
