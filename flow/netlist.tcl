# flow/netlist.tcl -- xschem schematic -> simulation and LVS netlists.
#   tclsh flow/netlist.tcl -kit sky130 -block latch [-build dir]
# From xschem/<kit>/<block>.sch (a planted fault is a patch of a copy's
# schematic, netlisted by this same step), writes
# build/<kit>/<block>/netlist/<block>.spice (simulation, with a
# .subckt) and <block>_lvs.spice. xschem exits 0 on a missing symbol, so the
# netlist text is read for it.

source [file join [file dirname [info script]] lib.tcl]
namespace eval netlist {}

# Symbols of the block's own cells (a hierarchy) are found beside the
# schematic, in the kit's tree xschem/<kit>/.
proc netlist::xschem {sch dir out tclset} {
    append tclset "; set XSCHEM_LIBRARY_PATH \"[file dirname $sch]:\$XSCHEM_LIBRARY_PATH\""
    # xschem makes ~/.xschem on its first start: two starting at once in
    # a fresh HOME (CI's parallel reference flows) raced there and one
    # wrote no netlist. Each run gets a HOME of its own under its folder;
    # the rc file is given explicitly, nothing is read from the user's.
    set home $::env(HOME)
    set ::env(HOME) [file join $dir xschem-home]
    file mkdir $::env(HOME)
    try {
        flow::run $dir [file rootname $out].log xschem -n -s -q -x --rcfile [kit::get xschemrc] \
            --tcl $tclset -o $dir -N $out $sch
    } finally {
        set ::env(HOME) $home
    }
    set f [file join $dir $out]
    if {![file exists $f]} { error "xschem wrote no $out (see [file join $dir [file rootname $out].log])" }
    set text [flow::slurp $f]
    if {[regexp {IS MISSING} $text]} { error "xschem: a symbol is missing in $sch" }
    if {![regexp -nocase "(?n)^\\.subckt [flow::opt block] " $text]} { error "xschem: no .subckt [flow::opt block] in $out" }
    return $f
}

# The schematics and symbols a netlist was made from (xschem names each
# one it expanded in a comment), beside the top schematic.
proc netlist::sources {netlist} {
    set files {}
    foreach {- f} [regexp -all -inline -line {^\*\* s[cy][hm]_path: (\S+)$} [flow::slurp $netlist]] {
        if {[file exists $f]} { lappend files [file normalize $f] }
    }
    return $files
}


flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set sch [file join $flow::top xschem [flow::opt kit] $block.sch]
    set dir [flow::dir netlist]
    file delete -force [file join $dir results.tcl]
    set sim [netlist::xschem [file normalize $sch] $dir $block.spice {set top_is_subckt 1}]
    netlist::xschem [file normalize $sch] $dir ${block}_lvs.spice {set lvs_netlist 1}
    flow::inputs [concat [list $sch] [netlist::sources $sim]]
    flow::write_results [file join $dir results.tcl] [dict create sim $block.spice lvs ${block}_lvs.spice \
        schematic [file normalize $sch]]
    puts "netlist: $dir/$block.spice $dir/${block}_lvs.spice"
}
