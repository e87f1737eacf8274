# flow/hand.tcl -- print the block's hand-analysis table beside its limits.
#   tclsh flow/hand.tcl -kit sky130 -block latch
# Each spec row's limit is printed beside its estimate.

source [file join [file dirname [info script]] lib.tcl]
namespace eval hand {}

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set bench [file join $flow::top benches $block bench.tcl]
    if {[file exists $bench]} { source $bench }
    flow::inputs [list [file join $flow::top hand $block.tcl] $bench]
    source [file join $flow::top hand $block.tcl]
    puts "[flow::opt kit] $block: hand analysis"
    puts [format "%-20s %-14s %-26s %s" item estimate limit basis]
    set out {}
    # A row is {name estimate basis} (name a spec row) or {name estimate
    # shown basis} (any figure; a spec row's limit is printed beside it).
    foreach r [hand::${block}_table] {
        if {[llength $r] == 4} { lassign $r row est shown basis } else { lassign $r row est basis; set shown "" }
        set isrow [dict exists $spec::rows $row]
        if {$shown eq ""} { set shown "[spec::show $row $est] [spec::get $row -unit]" }
        set lim [expr {$isrow && [flow::opt kit] in [spec::get $row -kits] ? [spec::limit_text $row] : "-"}]
        puts [format "%-20s %-14s %-26s %s" $row $shown $lim $basis]
        lappend out [list $row $est $basis $shown]
    }
    flow::spit [file join [flow::dir hand] table.tcl] [join $out \n]\n
}
