# flow/hand.tcl -- print the block's hand-analysis table beside its limits.
#   tclsh flow/hand.tcl -kit sky130 -block latch
# A limit revised from hand analysis shows the figure first given beside it
# and the reason (spec/rows.tcl).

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
        if {$isrow && [spec::given_text $row] ne ""} { append lim " (given [spec::given_text $row])" }
        puts [format "%-20s %-14s %-26s %s" $row $shown $lim $basis]
        lappend out [list $row $est $basis $shown]
    }
    # Revisions of the block's rows and of the rows its hand analysis set.
    foreach row [dict keys $spec::rows] {
        if {[spec::get $row -block] ne $block && [string first "hand/$block.tcl" [spec::get $row -source]] < 0} continue
        if {[spec::get $row -why] ne ""} { puts "revised: $row [spec::given_text $row] -> [spec::limit_text $row]: [spec::get $row -why]" }
    }
    flow::spit [file join [flow::dir hand] table.tcl] [join $out \n]\n
}
