# flow/lvs.tcl -- layout against schematic: Magic extraction, netgen compare.
#   tclsh flow/lvs.tcl -kit sky130 -block latch [-build dir]
# A fresh Magic session extracts <block>.mag for LVS (ext2spice lvs); netgen
# compares it with the xschem LVS netlist (netlist/<block>_lvs.spice) using
# the kit's setup, text and JSON reports. netgen exits 0 on a mismatch, so the
# reports are read:
#   unique          1 when the final result is "Circuits match uniquely."
#   property_errors device pairs with differing properties (W, L, ...), in
#                   the top cell and in every subcircuit netgen matched
#   badnets, badelements   unmatched nets / devices in the JSON
#   pin_diff        pins of the top .subckt present on one side only
#   mismatches      (1 - unique) + the four counts: 0 only for a clean match
# Written to build/<kit>/<block>/lvs/results.tcl.

source [file join [file dirname [info script]] lib.tcl]
package require json
namespace eval lvs {}

# Extract the layout netlist; returns its path.
proc lvs::extract {dir lay block} {
    # Subcells too: every .mag the layout step wrote (a hierarchical cell).
    foreach m [glob -nocomplain -directory $lay *.mag] { file copy -force $m [file join $dir [file tail $m]] }
    set out ${block}_layout.spice
    file delete -force [file join $dir $out] [file join $dir $block.ext]
    # The kit's extraction style for LVS (devices as the LVS netlist has them).
    set body [string cat [list set block $block] \n [list set out $out] \n \
                  [list set style [kit::get magic_lvs_style]] \n {
        load $block -quiet
        if {[cellname list self] ne $block} { error "could not load $block" }
        select top cell
        units internal
        lassign [box values] x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} { error "$block is empty" }
        extract style $style
        extract all
        ext2spice lvs
        ext2spice -o $out
    }]
    flow::magic $dir extract $body
    set f [file join $dir $out]
    if {![file exists $f]} { error "lvs: Magic wrote no $out (see $dir/extract.log)" }
    return $f
}

# Pins on one side only.
proc lvs::pin_diff {a b} {
    set n 0
    foreach p [lsort -unique $a] { if {$p ni $b} { incr n; puts "  pin $p only in the layout" } }
    foreach p [lsort -unique $b] { if {$p ni $a} { incr n; puts "  pin $p only in the schematic" } }
    return $n
}

# Counts from netgen's text and JSON reports.
proc lvs::judge {txt json block} {
    set r [dict create unique 0 property_errors 0 badnets 0 badelements 0 report ok]
    if {![file exists $txt]} {
        dict set r report missing
        return $r
    }
    set text [flow::slurp $txt]
    # The verdict is the last "Final result:" of the report.
    set final ""
    foreach {- v} [regexp -all -inline -line {Final result:\s*(.*)$} $text] { set final $v }
    if {[string match "Circuits match uniquely.*" [string trim $final]]} { dict set r unique 1 }
    set prop_text [regexp {Property errors were found\.} $text]
    set top {}
    # A hierarchical block: each subcircuit that matched has its own entry,
    # and its device pairs with differing properties are listed there only
    # (the top's entry and the final verdict say nothing of them).
    set subprops 0
    if {[file exists $json]} {
        foreach c [json::json2dict [flow::slurp $json]] {
            if {![dict exists $c name]} continue
            if {[lindex [dict get $c name] 0] eq $block} { set top $c; continue }
            if {[dict exists $c properties]} { incr subprops [llength [dict get $c properties]] }
        }
    }
    if {$top eq ""} {
        dict set r report [expr {[file exists $json] ? "json-without-$block" : "json-missing"}]
        # Without the JSON nothing can be counted: one problem at least.
        dict set r badnets 1
    } else {
        foreach k {badnets badelements} {
            if {[dict exists $top $k]} { dict set r $k [llength [dict get $top $k]] }
        }
        if {[dict exists $top properties]} { dict set r property_errors [llength [dict get $top properties]] }
        dict incr r property_errors $subprops
    }
    if {$prop_text && [dict get $r property_errors] == 0} { dict set r property_errors 1 }
    return $r
}

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set lay [flow::dir layout]
    set sch [file join [flow::dir netlist] ${block}_lvs.spice]
    set dir [flow::dir lvs]
    foreach f {results.tcl report.txt report.json} { file delete -force [file join $dir $f] }
    foreach {f step} [list [file join $lay $block.mag] layout $sch netlist] {
        if {![file exists $f]} {
            flow::write_results [file join $dir results.tcl] [dict create mismatches fail unique 0]
            error "lvs: no $f (run the $step step)"
        }
    }

    flow::inputs [list {*}[glob -nocomplain -directory $lay *.mag] $sch] [list [file join $lay results.tcl] [file join [flow::dir netlist] results.tcl]]
    # A step that cannot finish leaves `fail`, never a count that passes.
    if {[catch {lvs::extract $dir $lay $block} laysp]} {
        flow::write_results [file join $dir results.tcl] [dict create mismatches fail unique 0]
        error $laysp
    }
    # The kit's setup, then the adapter's own lines for it (kit::netgen_extra).
    set setup [file join $dir setup.tcl]
    flow::spit $setup "source [list [kit::get netgen_setup]]\n[kit::get netgen_extra]\n"
    flow::run $dir netgen.log netgen -batch lvs [list $laysp $block] [list $sch $block] \
        $setup report.txt -json
    set r [lvs::judge [file join $dir report.txt] [file join $dir report.json] $block]
    dict set r pin_diff [lvs::pin_diff [flow::subckt_pins $laysp $block] [flow::subckt_pins $sch $block]]
    set m [expr {(1 - [dict get $r unique]) + [dict get $r property_errors] + [dict get $r badnets] \
                 + [dict get $r badelements] + [dict get $r pin_diff]}]
    dict set r mismatches $m
    flow::write_results [file join $dir results.tcl] $r
    puts "lvs: mismatches $m (unique [dict get $r unique], property_errors [dict get $r property_errors],\
 badnets [dict get $r badnets], badelements [dict get $r badelements], pin_diff [dict get $r pin_diff];\
 $dir/report.txt)"
}
