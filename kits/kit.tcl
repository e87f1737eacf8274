# kits/kit.tcl -- loads one kit adapter into namespace ::kit.
#
# Every kit fact (paths, models, supplies, device names, deck options) lives
# in kits/<kit>.tcl; nothing else in the project names a path inside a kit.
# An unknown kit, or a kit whose files are not installed, stops with `nokit`.

namespace eval kit {
    variable here [file dirname [file normalize [info script]]]
    variable name ""
}

# The kits this project has adapters for.
proc kit::known {} {
    variable here
    set names {}
    foreach f [glob -nocomplain -directory $here *.tcl] {
        set n [file rootname [file tail $f]]
        if {$n ne "kit"} { lappend names $n }
    }
    return [lsort $names]
}

proc kit::load {name} {
    variable here
    if {$name ni [kit::known]} {
        error "nokit: no adapter for kit '$name' (known: [kit::known])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "nokit: PDK_ROOT is not set, kit '$name' cannot be found"
    }
    namespace eval ::kit [list source [file join $here $name.tcl]]
    # Facts of one topic that later blocks need (kits/<kit>/*.tcl, e.g. the
    # MIM capacitor's layout rules for the C-DAC), sourced after the
    # adapter: the adapter itself, which the earlier blocks' results and
    # datasheets name as a source, stays as it was.
    foreach f [kit::topic_files $name] { namespace eval ::kit [list source $f] }
    variable root
    if {![file isdirectory $root]} {
        error "nokit: kit '$name' is not installed (no $root)"
    }
    foreach f [kit::required_files] {
        if {![file exists $f]} { error "nokit: kit '$name' lacks $f" }
    }
    set kit::name $name
    return $name
}

# The topic files of a kit (kits/<kit>/*.tcl), sorted.
proc kit::topic_files {name} {
    variable here
    lsort [glob -nocomplain -directory [file join $here $name] *.tcl]
}

# A fact by key, e.g. [kit::get vdd]; a missing key is an error, never a default.
proc kit::get {key} {
    variable facts
    if {![dict exists $facts $key]} { error "kit $kit::name has no fact '$key'" }
    return [dict get $facts $key]
}
