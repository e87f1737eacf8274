# spec/spec.tcl -- the specification table of disar-rc, and how a figure is
# judged against it. Rows are data (spec/rows.tcl, spec/corners.tcl,
# spec/unmet.tcl); this file only holds the procs that read them.
#
# Limits are in SI units (s, V, J, W, dB, LSB, counts). A limit is the one
# the brief or the issue stated and never changes: a row takes no option
# for a revised limit, and tests/test_spec.tcl holds every row to the
# committed table of tests/cases/limits.tcl. A row out of reach goes on the
# unmet list (spec/unmet.tcl) with its best figure and the attempts.

namespace eval spec {
    variable here    [file dirname [file normalize [info script]]]
    variable rows    [dict create]
    variable corners [dict create]
    variable unmet   [dict create]
    variable views   [dict create]
    variable blocks  [dict create]
    variable faults  [dict create]
    variable unbuilt [dict create]
    variable missed  [dict create]
    variable units   {s 1 ns 1e-9 ps 1e-12 V 1 mV 1e-3 uV 1e-6 J 1 fJ 1e-15 pJ 1e-12
                      W 1 mW 1e-3 uW 1e-6 S/s 1 MS/s 1e6 kS/s 1e3 dB 1 LSB 1 count 1 VDD 1 ratio 1}
}

proc spec::row {name args} {
    variable rows
    set defaults {-kits {} -block {} -figure {} -bench {} -corners {} -views {sch pex}
                  -min {} -max {} -unit {} -kind binding -source {} -note {} -minruns {} -fullform {}}
    foreach {k v} $args {
        if {![dict exists $defaults $k]} { error "spec row $name: unknown option $k (have: [dict keys $defaults])" }
    }
    set r [dict merge $defaults $args]
    foreach k {-kits -block -figure -bench -unit -source} {
        if {[dict get $r $k] eq ""} { error "spec row $name lacks $k" }
    }
    if {[dict get $r -min] eq "" && [dict get $r -max] eq ""} { error "spec row $name has no limit" }
    if {[dict get $r -kind] ni {binding stretch}} { error "spec row $name: kind must be binding or stretch" }
    dict set rows $name $r
}

# corner KIT NAME -fet F -res R -cap C -temp T -vdd V -rc X -mismatch 0|1
proc spec::corner {kit name args} {
    variable corners
    dict set corners $kit $name [dict merge {-mismatch 0} $args]
}

proc spec::unmet {name kit reason} {
    variable unmet
    dict set unmet [list $name $kit] $reason
}

# Blocks, views, cells and planted faults (spec/blocks.tcl).
proc spec::view {name path} { dict set spec::views $name $path }
proc spec::block {name args} {
    set b [dict merge {-kits {} -views {} -cells {} -note {}} $args]
    foreach v [dict get $b -views] {
        if {![dict exists $spec::views $v]} { error "spec block $name: unknown view $v" }
    }
    dict set spec::blocks $name $b
}
proc spec::fault {name args} {
    set f [dict merge {-block {} -test {} -note {}} $args]
    if {![dict exists $spec::blocks [dict get $f -block]]} { error "spec fault $name: unknown block [dict get $f -block]" }
    dict set spec::faults $name $f
}
# An item not built yet, in the unmet list: view:BLOCK/VIEW, cell:BLOCK/CELL
# or fault:NAME, for one kit.
proc spec::unbuilt {item kit reason} { dict set spec::unbuilt [list $item $kit] $reason }
proc spec::is_unbuilt {item kit} { dict exists $spec::unbuilt [list $item $kit] }
# A test of the project's own making whose case fails (a planted fault's
# companion that must pass, say): it stays in as a listed miss, its test
# named here without its _<kit> suffix; the test then passes only while
# its case still fails as listed (and fails once it passes, until it is
# taken off), and CI prints it with the unmet list.
proc spec::missed_case {test kit reason} { dict set spec::missed [list $test $kit] $reason }
proc spec::is_missed_case {test kit} { dict exists $spec::missed [list $test $kit] }
# Every item of the table for a kit, as {item path-or-test}.
proc spec::items {kit} {
    set out {}
    dict for {b d} $spec::blocks {
        if {$kit ni [dict get $d -kits]} continue
        foreach v [dict get $d -views] {
            lappend out [list view:$b/$v [string map [list @KIT@ $kit @NAME@ $b] [dict get $spec::views $v]]]
        }
        foreach c [dict get $d -cells] {
            lappend out [list cell:$b/$c [string map [list @KIT@ $kit @NAME@ $c] [dict get $spec::views schematic]]]
        }
    }
    dict for {f d} $spec::faults {
        if {$kit ni [dict get $spec::blocks [dict get $d -block] -kits]} continue
        lappend out [list fault:$f [dict get $d -test]_$kit]
    }
    return $out
}

proc spec::rows {{filter {}}} {
    variable rows
    set out {}
    dict for {name r} $rows {
        set ok 1
        foreach {k v} $filter {
            if {$k eq "-kits"} { if {$v ni [dict get $r -kits]} { set ok 0 } } \
            elseif {[dict get $r $k] ne $v} { set ok 0 }
        }
        if {$ok} { lappend out $name }
    }
    return $out
}
proc spec::get {name key} { dict get $spec::rows $name $key }
proc spec::corner_of {kit name} {
    variable corners
    if {![dict exists $corners $kit $name]} { error "spec: kit $kit has no corner $name" }
    dict get $corners $kit $name
}
proc spec::corner_names {kit} { dict keys [dict get $spec::corners $kit] }
proc spec::is_unmet {name kit} { dict exists $spec::unmet [list $name $kit] }

# Judge one value against a row: returns pass or miss. A value that is not a
# number (the bench failed to measure it) is a miss.
proc spec::judge {name value} {
    if {![string is double -strict $value]} { return miss }
    set lo [spec::get $name -min]
    set hi [spec::get $name -max]
    if {$lo ne "" && $value < $lo} { return miss }
    if {$hi ne "" && $value > $hi} { return miss }
    return pass
}

# A value in the row's display unit, e.g. 3.1e-10 s -> 0.310 ns.
proc spec::show {name value} {
    if {![string is double -strict $value]} { return $value }
    set u [spec::get $name -unit]
    set scale [dict get $spec::units $u]
    return [format %.4g [expr {$value / $scale}]]
}
proc spec::limit_text {name {which {}}} {
    set t {}
    set r [dict get $spec::rows $name]
    if {$which eq ""} { set lim [list -min [dict get $r -min] -max [dict get $r -max]] } else { set lim $which }
    set lo [dict get $lim -min]; set hi [dict get $lim -max]
    set u [dict get $r -unit]
    if {$lo ne "" && $hi ne ""} { return "[spec::show $name $lo] .. [spec::show $name $hi] $u" }
    if {$lo ne ""} { return ">= [spec::show $name $lo] $u" }
    return "<= [spec::show $name $hi] $u"
}


proc spec::pvt_corners {kit} {
    set out {}
    dict for {c d} [dict get $spec::corners $kit] { if {![dict get $d -mismatch]} { lappend out $c } }
    return $out
}
proc spec::mc_corner {kit} {
    dict for {c d} [dict get $spec::corners $kit] { if {[dict get $d -mismatch]} { return $c } }
    error "spec: kit $kit has no mismatch corner"
}

source [file join $spec::here corners.tcl]
source [file join $spec::here rows.tcl]
source [file join $spec::here blocks.tcl]
source [file join $spec::here unmet.tcl]
