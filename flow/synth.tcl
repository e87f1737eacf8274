# flow/synth.tcl -- the SAR logic (rtl/sar.v, top `sar`) mapped by Yosys to
# the kit's standard-cell library, and its static timing (issue 7, item 7).
#   tclsh flow/synth.tcl -kit sky130 -block adc [-sdc constraints/sar.sdc]
# Yosys: the Liberty's cells as black boxes (so that `check` knows their
# pins' directions), synth -top sar -flatten; dfflibmap and abc on the
# typical Liberty with the kit's dont_use patterns; splitnets and
# opt_clean -purge (a netlist of cells and bit nets that OpenSTA and
# Icarus read); check -assert; stat -liberty.
# Writes build/<kit>/adc/synth/: sar_mapped.v (the gate-level netlist),
# synth.ys (the script that ran), yosys.log and results.tcl: cells, area
# (um2, the Liberty's), flops (cells with an ff or latch group in the
# Liberty), area_seq, cell_types (a dict type -> count). Yosys can exit 0
# after a failure: the pass is read from its log (its end marker, no
# ERROR line, a statistics block of mapped cells only), never from its
# exit code.
# Static timing with OpenSTA (`sta`): the netlist against the SDC (default
# constraints/sar.sdc) with the typical, slow and fast Liberty; worst
# setup and hold slack of each (setup_<corner>, hold_<corner>, ns),
# timing_met 1 when every setup and hold slack is >= 0, the critical
# paths in sta_<corner>.log. A timing violation is a figure, not an error
# of this step; no sta on PATH, or a report without its slacks, is an
# error (the step cannot say whether timing is met), and no results.tcl
# is written.
# Prints the cell count, the area and the slacks.

source [file join [file dirname [info script]] lib.tcl]

namespace eval synth {
    variable top sar
}

# The Liberty file of a timing corner (typ, slow, fast) of the loaded kit.
proc synth::liberty {corner} {
    set libs [kit::get liberty]
    if {![dict exists $libs $corner]} { error "kit [flow::opt kit] has no $corner Liberty (have: [dict keys $libs])" }
    set f [dict get $libs $corner]
    if {![file exists $f]} { error "nokit: [flow::opt kit] lacks its $corner Liberty $f" }
    return $f
}

# The cells of a Liberty file: {all seq}, seq those with an ff or latch
# group (flip-flops and latches).
proc synth::liberty_cells {lib} {
    set all {}; set seq {}
    set cur ""
    foreach line [split [exec grep -E {^\s*(cell|ff|latch)\s*\(} $lib] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
            set cur $name
            lappend all $name
        } elseif {$cur ne "" && [regexp {^\s*(ff|latch)\s*\(} $line]} {
            lappend seq $cur
        }
    }
    list [lsort -unique $all] [lsort -unique $seq]
}

# The Yosys script for one netlist.
proc synth::script {rtl lib out} {
    variable top
    set du {}
    foreach p [kit::get stdcell_dont_use] { append du " -dont_use [list $p]" }
    return [join [list \
        "read_liberty -lib [list $lib]" \
        "read_verilog [list $rtl]" \
        "synth -top $top -flatten" \
        "dfflibmap -liberty [list $lib]$du" \
        "abc -liberty [list $lib]$du" \
        "splitnets" \
        "opt_clean -purge" \
        "check -assert" \
        "stat -liberty [list $lib]" \
        "write_verilog -noattr [list $out]"] \n]\n
}

# The figures of a Yosys log: its last statistics block (cells by type,
# the chip area). An error when the log shows a failure.
proc synth::read_log {log lib} {
    variable top
    if {[regexp -line {^ERROR:.*$} $log err]} { error "yosys: $err" }
    if {![regexp {End of script\.} $log]} { error "yosys did not finish its script" }
    set at [string last "Printing statistics." $log]
    if {$at < 0} { error "yosys printed no statistics" }
    set stat [string range $log $at end]
    if {![regexp -line "^\\s*Chip area for module '\\\\?$top': (\[0-9.eE+-\]+)" $stat -> area]} {
        error "yosys statistics give no chip area for $top"
    }
    if {![regexp -line {^\s*(\d+)\s+[0-9.eE+-]+\s+cells\s*$} $stat -> cells]} {
        error "yosys statistics give no cell count"
    }
    set types [dict create]
    set block [string range $stat 0 [string first "Chip area" $stat]]
    foreach {- n ty} [regexp -all -inline -line {^\s*(\d+)\s+\S+\s+(\S+)\s*$} $block] {
        if {$ty in {wires ports cells}} continue
        if {[string match {$*} $ty]} { error "yosys left $n unmapped $ty cells" }
        dict set types $ty $n
    }
    lassign [liberty_cells $lib] all seq
    set sum 0
    dict for {ty n} $types {
        if {$ty ni $all} { error "cell type $ty is not a cell of [file tail $lib]" }
        incr sum $n
    }
    if {$sum != $cells} { error "cell types add up to $sum, the statistics say $cells cells" }
    set flops 0
    dict for {ty n} $types { if {$ty in $seq} { incr flops $n } }
    set aseq [expr {[regexp -line {used for sequential elements: ([0-9.eE+-]+)} $stat -> a] ? $a : ""}]
    dict create cells $cells area $area flops $flops area_seq $aseq cell_types $types
}

# A register instance of the netlist named by its Q net (wreg[32] rather
# than _1897_); a port or an unknown instance as it is.
proc synth::register_name {netlist inst} {
    variable text
    if {![info exists text($netlist)]} { set text($netlist) [flow::slurp $netlist] }
    if {[regexp "\\s[string map {\\ \\\\ [ \\[ ] \\] $ \\$} $inst] \\((\[^;\]*)\\);" $text($netlist) -> pins]
        && [regexp {\.Q\(\s*\\?([^\s)]+)\s*\)} $pins -> q]} {
        return $q
    }
    return $inst
}

# OpenSTA on the netlist with one Liberty and the SDC; extra: SDC lines
# read after it (the tests move the limit with them). Returns a dict:
# setup and hold (worst slack, ns), tns (total negative setup slack), log.
# The script prints a marker when it has run to its end; OpenSTA's exit
# code is not read.
proc synth::sta {dir name netlist lib sdc {extra {}}} {
    variable top
    set tcl [file join $dir $name.tcl]
    set lines [list \
        "read_liberty [list $lib]" \
        "read_verilog [list $netlist]" \
        "link_design $top" \
        "read_sdc [list $sdc]"]
    foreach l $extra { lappend lines $l }
    lappend lines \
        "check_setup -verbose" \
        "report_checks -path_delay max -digits 3 -group_path_count 3 -fields {net fanout}" \
        "report_checks -path_delay min -digits 3" \
        "puts \"SLACK setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"" \
        "puts \"SLACK hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"" \
        "puts \"SLACK tns \[sta::format_time \[sta::total_negative_slack_cmd max\] 4\]\"" \
        "puts STA-DONE"
    flow::spit $tcl [join $lines \n]\n
    set log [flow::run $dir $name.log sta -no_splash -exit $tcl]
    if {![regexp -line {^STA-DONE$} $log]} {
        error "sta $name did not finish (see [file join $dir $name.log]): [lindex [regexp -inline -line {^Error.*$} $log] 0]"
    }
    if {[regexp -line {^Error.*$} $log err]} { error "sta $name: $err" }
    set r [dict create log [file join $dir $name.log]]
    foreach k {setup hold tns} {
        if {![regexp -line "^SLACK $k (\\S+)\\s*\$" $log -> v] || ![string is double -strict $v]} {
            error "sta $name gave no $k slack (see [file join $dir $name.log])"
        }
        dict set r $k $v
    }
    # The worst setup path's ends, a register named by the net its Q drives.
    set ends {}
    foreach k {Startpoint Endpoint} {
        if {[regexp -line "^$k: (\\S+)" $log -> p]} { lappend ends [synth::register_name $netlist $p] }
    }
    dict set r path [join $ends " -> "]
    # Constraints that leave a path out of the check: a failure of the SDC.
    if {[regexp -line {^Warning: There (is|are) \d+ (unconstrained endpoints?|input ports? missing set_input_delay|output ports? missing set_output_delay|unclocked register).*$} $log w]} {
        error "sta $name: $w (see [file join $dir $name.log])"
    }
    return $r
}

flow::main {
    flow::setup $argv [dict create sdc [file join $flow::top constraints sar.sdc]]
    if {[flow::opt block] ne "adc"} { error "synth: the SAR logic belongs to BLOCK=adc, not [flow::opt block]" }
    set dir [flow::dir synth]
    set rtl [file join $flow::top rtl sar.v]
    set sdc [file normalize [flow::opt sdc]]
    if {![file exists $sdc]} { error "no SDC $sdc" }
    set lib [synth::liberty typ]
    set out [file join $dir sar_mapped.v]
    file delete -force $out [file join $dir results.tcl]
    set ys [file join $dir synth.ys]
    flow::spit $ys [synth::script $rtl $lib $out]
    flow::inputs [list $rtl $sdc]
    if {[auto_execok yosys] eq ""} { error "[flow::opt kit] adc synth: no Yosys (yosys) on PATH: the mapping cannot run" }
    set t0 [clock milliseconds]
    set log [flow::run $dir yosys.log yosys -s $ys]
    set f [synth::read_log $log $lib]
    if {![file exists $out]} { error "yosys wrote no netlist $out" }
    if {![regexp "(?n)^module $synth::top\\M" [flow::slurp $out]]} { error "no module $synth::top in $out" }
    dict set f liberty $lib
    dict set f yosys [expr {[regexp {Yosys (\S+)} $log -> v] ? $v : "?"}]
    dict set f library [kit::get stdcell_lib]
    dict set f netlist $out
    dict set f secs_synth [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts [format "%s adc synth: %s, %d cells, %.2f um2 (%d flip-flops, %.2f um2 sequential)" \
              [flow::opt kit] [kit::get stdcell_lib] [dict get $f cells] [dict get $f area] \
              [dict get $f flops] [dict get $f area_seq]]
    # Static timing at each Liberty corner.
    dict set f sdc $sdc
    if {[auto_execok sta] eq ""} {
        error "[flow::opt kit] adc timing: no OpenSTA (sta) on PATH: the static timing check cannot run"
    }
    dict set f sta [auto_execok sta]
    set t1 [clock milliseconds]
    set met 1
    foreach corner {typ slow fast} {
        set r [synth::sta $dir sta_$corner $out [synth::liberty $corner] $sdc]
        foreach k {setup hold tns path} { dict set f ${k}_$corner [dict get $r $k] }
        if {[dict get $r setup] < 0 || [dict get $r hold] < 0} { set met 0 }
        puts [format "%s adc timing at %-4s (%s): worst setup slack %8.3f ns, hold %7.3f ns%s" \
                  [flow::opt kit] $corner [dict get [kit::get liberty_pvt] $corner] \
                  [dict get $r setup] [dict get $r hold] \
                  [expr {[dict get $r setup] < 0 || [dict get $r hold] < 0 ? "  VIOLATED, worst [dict get $r path] (see [dict get $r log])" : ""}]]
    }
    dict set f timing_met $met
    dict set f secs_sta [expr {([clock milliseconds] - $t1) / 1000.0}]
    flow::write_results [file join $dir results.tcl] $f
}
