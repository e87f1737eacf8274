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
#   port_order      orders of the top's ports that disagree, of three held
#                   pairwise: the schematic netlist's .subckt line, the
#                   layout's (Magic's port indices) and the block's symbol
#                   xschem/<kit>/<block>.sym (its pin boxes in file order,
#                   the order a parent's instance line connects by); a
#                   symbol missing or unreadable counts as two
#   mismatches      (1 - unique) + the five counts: 0 only for a clean match
# Written to build/<kit>/<block>/lvs/results.tcl, with the three port lists
# (ports_schematic, ports_layout, ports_symbol) and `symbol` (ok, or why
# not).
# netgen matches ports by name, so a netlist whose .subckt line lists two
# ports the other way round still matches; a parent (a bench, the
# converter) connects the block by position, in the symbol's order, and
# xschem writes the top .subckt line in the order of that symbol when the
# block has one (else in the order of the schematic's pin instances).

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

# The pins of an xschem symbol in the order xschem gives them to the
# .subckt line and to an instance: its pin boxes (layer 5) in file order.
# An error when the file is missing, a box or its attributes cannot be
# read, a pin has no name or comes twice, or the symbol orders its pins
# by sim_pinnumber (an order this check does not read).
proc lvs::symbol_pins {file} {
    if {![file isfile $file]} { error "missing: no symbol $file" }
    set text [flow::slurp $file]
    set n [string length $text]
    set pins {}
    foreach m [regexp -all -inline -indices -line {^B[ \t]+5[ \t]+} $text] {
        set at [expr {[lindex $m 1] + 1}]
        set line [expr {[llength [regexp -all -inline \n [string range $text 0 $at]]] + 1}]
        if {![regexp {^(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+\{} [string range $text $at end] head x1 y1 x2 y2]} {
            error "unreadable: pin box at line $line of $file"
        }
        foreach c [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $c]} { error "unreadable: pin box at line $line of $file has a coordinate '$c'" }
        }
        # The attribute string: braces balanced, a backslash escapes.
        set i [expr {$at + [string length $head]}]
        set start $i
        set depth 1
        while {$depth > 0} {
            if {$i >= $n} { error "unreadable: the attributes of the pin box at line $line of $file do not end" }
            set ch [string index $text $i]
            if {$ch eq "\\"} { incr i 2; continue }
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }
            incr i
        }
        set attr [string range $text $start [expr {$i - 2}]]
        if {[string first \n $attr] >= 0 || ![regexp {^[ \t]*(\n|$)} [string range $text $i end]]} {
            error "unreadable: the attributes of the pin box at line $line of $file run over their line"
        }
        if {[regexp {(^|\s)sim_pinnumber=} $attr]} {
            error "unreadable: $file orders its pins by sim_pinnumber (line $line), an order this check does not read"
        }
        if {![regexp {(?:^|\s)name=("[^"]*"|\S+)} $attr -> name] || [string trim $name \"] eq ""} {
            error "unreadable: the pin box at line $line of $file has no name"
        }
        set name [string tolower [string trim $name \"]]
        if {$name in $pins} { error "unreadable: pin $name comes twice in $file (line $line)" }
        lappend pins $name
    }
    if {![llength $pins]} { error "unreadable: no pin box in $file" }
    return $pins
}

# The three port orders held pairwise; returns {count lines}. `sym` is the
# symbol's pin list, or {} when it could not be read (`why`): the two pairs
# with the symbol are then undecided and count.
proc lvs::port_order {lay sch sym why} {
    set n 0
    set lines {}
    foreach {na pa nb pb} [list "schematic netlist" $sch layout $lay "schematic netlist" $sch symbol $sym \
                               layout $lay symbol $sym] {
        if {$nb eq "symbol" && $why ne ""} {
            incr n
            lappend lines "  port order: $na against the symbol not checked: $why"
        } elseif {$pa ne $pb} {
            incr n
            lappend lines "  port order: $na ($pa) differs from $nb ($pb)"
        }
    }
    list $n $lines
}

# The tolerance netgen holds property `prop` (w or l) of device class
# `class` to, as the kit's set-up and the adapter's netgen_extra lines set
# it (`property ... tolerance {w 0.01} {l 0.01}`). netgen calls two values
# a and b equal while 2|a-b|/(a+b) is at most that fraction: relative to
# their mean. It compares after merging parallel devices (the same nets;
# equal properties: their M summed; else, at equal L, their W added): a
# transistor drawn as eight equal units against a schematic's m=8 is held
# unit W against unit W, each side with M 8. The set-up runs in an interpreter of its own in which `cells list`
# names this class only, `property ... tolerance` is recorded and netgen's
# other commands do nothing; a command it does not know, or the two
# circuits given different values or none, is an error.
proc lvs::tolerance {class prop} {
    set i [interp create]
    set ::lvs::tol [dict create]
    try {
        foreach c {permute ignore equate puts} { $i eval [list proc $c args {}] }
        $i eval {proc model args { return 0 }}
        $i eval {proc unknown args { error "netgen set-up: command not read here: [lindex $args 0]" }}
        $i alias cells apply {{class args} { return [list $class] }} $class
        $i alias property apply {{args} {
            if {[lindex $args 1] ne "tolerance"} return
            lassign [lindex $args 0] circuit dev
            foreach pair [lrange $args 2 end] {
                lassign $pair key value
                dict set ::lvs::tol [list $circuit $dev [string tolower $key]] $value
            }
        }}
        $i eval [flow::slurp [kit::get netgen_setup]]
        $i eval [kit::get netgen_extra]
    } finally {
        interp delete $i
    }
    set values {}
    foreach c {-circuit1 -circuit2} {
        set k [list $c $class [string tolower $prop]]
        if {![dict exists $::lvs::tol $k]} { error "the netgen set-up gives $class no tolerance on $prop for $c" }
        lappend values [dict get $::lvs::tol $k]
    }
    if {[lindex $values 0] != [lindex $values 1] || ![string is double -strict [lindex $values 0]]} {
        error "the netgen set-up gives $class tolerances $values on $prop"
    }
    return [lindex $values 0]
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

    # The block's symbol: the order a parent connects the block by.
    set sym [file join $flow::top xschem [flow::opt kit] $block.sym]
    flow::inputs [list {*}[glob -nocomplain -directory $lay *.mag] $sch $sym] [list [file join $lay results.tcl] [file join [flow::dir netlist] results.tcl]]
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
    set laypins [flow::subckt_pins $laysp $block]
    set schpins [flow::subckt_pins $sch $block]
    dict set r pin_diff [lvs::pin_diff $laypins $schpins]
    set why ""
    if {[catch {lvs::symbol_pins $sym} sympins]} { set why $sympins; set sympins {} }
    lassign [lvs::port_order $laypins $schpins $sympins $why] po lines
    foreach l $lines { puts $l }
    dict set r port_order $po
    dict set r ports_layout $laypins
    dict set r ports_schematic $schpins
    dict set r ports_symbol $sympins
    dict set r symbol [expr {$why eq "" ? "ok" : $why}]
    set m [expr {(1 - [dict get $r unique]) + [dict get $r property_errors] + [dict get $r badnets] \
                 + [dict get $r badelements] + [dict get $r pin_diff] + [dict get $r port_order]}]
    dict set r mismatches $m
    flow::write_results [file join $dir results.tcl] $r
    puts "lvs: mismatches $m (unique [dict get $r unique], property_errors [dict get $r property_errors],\
 badnets [dict get $r badnets], badelements [dict get $r badelements], pin_diff [dict get $r pin_diff],\
 port_order [dict get $r port_order]; $dir/report.txt)"
}
