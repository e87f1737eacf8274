# flow/hand.tcl -- print the block's hand-analysis table beside its limits.
#   tclsh flow/hand.tcl -kit sky130 -block latch
# A limit revised from hand analysis shows the figure first given beside it
# and the reason (spec/rows.tcl).

source [file join [file dirname [info script]] lib.tcl]
namespace eval hand {}

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    source [file join $flow::top benches $block bench.tcl]
    source [file join $flow::top hand $block.tcl]
    puts [format "%-20s %-12s %-24s %s" row estimate limit basis]
    set out {}
    foreach r [hand::${block}_table] {
        lassign $r row est basis
        set lim [spec::limit_text $row]
        if {[spec::given_text $row] ne ""} { append lim " (given [spec::given_text $row])" }
        puts [format "%-20s %-12s %-24s %s" $row "[spec::show $row $est] [spec::get $row -unit]" $lim $basis]
        lappend out [list $row $est $basis]
    }
    foreach row [spec::rows [list -block $block]] {
        if {[spec::get $row -why] ne ""} { puts "revised: $row [spec::given_text $row] -> [spec::limit_text $row]: [spec::get $row -why]" }
    }
    flow::spit [file join [flow::dir hand] table.tcl] [join $out \n]\n
}
