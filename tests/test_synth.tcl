# The SAR logic in standard cells (issue 7, item 7): Yosys mapping (make
# synth), the gate-level netlist against the RTL on one testbench (make
# gatesim, short form), planted netlist faults, the SDC against the hand
# analysis' time budget, and static timing with its gate at the edge.
# Each run in the test's own folder.

# make synth in a run folder; its results.
proc synth_run {build kit args} {
    make_ok $build BLOCK=adc KIT=$kit {*}$args synth
    set f [file join $build $kit adc synth results.tcl]
    if {![file exists $f]} { error "no results file $f" }
    flow::read_results $f
}
# make gatesim (short form) in a run folder: {exit-code output results}.
proc gatesim_run {build kit args} {
    lassign [make_run $build BLOCK=adc KIT=$kit FORM=short {*}$args gatesim] rc out
    set f [file join $build $kit adc gatesim short results.tcl]
    set r [expr {[file exists $f] ? [flow::read_results $f] : {}}]
    list $rc $out $r
}

# The ports of module `top` in a Verilog file, in order of declaration
# (the RTL's ANSI header after its #( ... ) parameters, or the netlist's
# port list).
proc verilog_ports {file top} {
    set text [regsub -all {//[^\n]*} [flow::slurp $file] ""]
    if {![regexp -indices "\\mmodule\\s+$top\\M\\s*" $text at]} { error "no module $top in $file" }
    set i [expr {[lindex $at 1] + 1}]
    # Skip a parameter group #( ... ), then take the balanced ( ... ).
    while 1 {
        set open [string first "(" $text $i]
        set depth 0
        for {set j $open} {$j < [string length $text]} {incr j} {
            set ch [string index $text $j]
            if {$ch eq "("} { incr depth } elseif {$ch eq ")"} { incr depth -1; if {!$depth} break }
        }
        set body [string range $text $open+1 $j-1]
        set params [expr {[string trim [string range $text $i $open-1]] eq "#"}]
        set i [expr {$j + 1}]
        if {!$params} break
    }
    set names {}
    foreach item [split [regsub -all {\[[^\]]*\]} $body ""] ,] {
        set w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $item]
        if {[llength $w]} { lappend names [lindex $w end] }
    }
    return $names
}

# ---- the SDC, evaluated as OpenSTA would read it ----------------------

# The constraints an SDC file sets, from a safe interpreter whose SDC
# commands only record: a dict with period, waveform, unc_setup, unc_hold,
# in (port -> {delay fall}) and out (port -> {delay fall}), false (from-
# ports of false paths). A port pattern stays as written (b[*]).
proc sdc_eval {text} {
    set ::sdc [dict create in {} out {} false {}]
    set i [interp create -safe]
    foreach c {get_ports get_clocks all_inputs all_outputs} {
        interp alias $i $c {} sdc_objects $c
    }
    foreach c {create_clock set_clock_uncertainty set_input_delay set_output_delay set_false_path set_load set_input_transition} {
        interp alias $i $c {} sdc_$c
    }
    $i eval $text
    interp delete $i
    return $::sdc
}
proc sdc_objects {kind args} { list $kind [lindex $args end] }
proc sdc_parse {args} {
    set o [dict create pos {}]
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {$a in {-name -period -waveform -clock -from -to}} {
            dict set o $a [lindex $args [incr k]]
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            dict set o $a 1
        } else {
            dict lappend o pos $a
        }
    }
    return $o
}
proc sdc_create_clock {args} {
    set o [sdc_parse {*}$args]
    dict set ::sdc period [dict get $o -period]
    dict set ::sdc waveform [expr {[dict exists $o -waveform] ? [dict get $o -waveform] : [list 0 [expr {[dict get $o -period] / 2.0}]]}]
    dict set ::sdc clock_port [lindex [dict get $o pos] 0 1]
}
proc sdc_set_clock_uncertainty {args} {
    set o [sdc_parse {*}$args]
    set v [lindex [dict get $o pos] 0]
    if {![dict exists $o -hold]} { dict set ::sdc unc_setup $v }
    if {![dict exists $o -setup]} { dict set ::sdc unc_hold $v }
}
proc sdc_io {key args} {
    set o [sdc_parse {*}$args]
    lassign [dict get $o pos] v objs
    lassign $objs kind pats
    if {$kind ne "get_ports"} return
    foreach p $pats { dict set ::sdc $key $p [list $v [dict exists $o -clock_fall]] }
}
proc sdc_set_input_delay {args} { sdc_io in {*}$args }
proc sdc_set_output_delay {args} { sdc_io out {*}$args }
proc sdc_set_false_path {args} {
    set o [sdc_parse {*}$args]
    if {[dict exists $o -from]} { dict lappend ::sdc false {*}[lindex [dict get $o -from] 1] }
}
proc sdc_set_load {args} {}
proc sdc_set_input_transition {args} {}

# What is wrong with an SDC against the time budget (hand results in
# seconds), as a list of reasons ({} when it agrees). Every time to 0.5 ps
# (the SDC writes the period to 0.1 ps): a factor of 2, an input delay in
# the output's place or a delay taken from the wrong clock edge is far
# outside that.
#   period = tcyc; the falling edge (the comparator fires) at
#   t_logic/2 + t_dac; setup uncertainty 2 % of the period (the stated
#   choice), below half the logic share; comp arrives t_cmp after the
#   falling edge, i.e. t_logic/2 before the next rising edge; b and sample
#   are required t_dac before the falling edge, i.e. t_logic/2 after the
#   rising edge.
proc sdc_disagrees {sdc hand} {
    foreach k {tcyc t_cmp t_logic t_dac} { set $k [expr {[dict get $hand $k] * 1e9}] }
    set bad {}
    set near {{a b} { expr {abs($a - $b) <= 0.0005} }}
    if {![dict exists $sdc period]} { return [list "no clock"] }
    set T [dict get $sdc period]
    set fall [lindex [dict get $sdc waveform] 1]
    if {[dict get $sdc clock_port] ne "clk"} { lappend bad "the clock is not on port clk" }
    if {![apply $near $T $tcyc]} { lappend bad "period $T ns, budget $tcyc ns" }
    if {![apply $near $fall [expr {$t_logic / 2 + $t_dac}]]} { lappend bad "falling edge at $fall ns, budget [expr {$t_logic / 2 + $t_dac}] ns" }
    if {![dict exists $sdc unc_setup]} {
        lappend bad "no setup uncertainty"
    } else {
        set u [dict get $sdc unc_setup]
        if {![apply $near $u [expr {0.02 * $tcyc}]]} { lappend bad "setup uncertainty $u ns, not 2 % of the budget's cycle" }
        if {$u >= $t_logic / 2} { lappend bad "setup uncertainty $u ns takes a whole half of the logic share" }
    }
    # comp: an input delay from the falling edge.
    if {![dict exists $sdc in comp]} {
        lappend bad "no input delay on comp"
    } else {
        lassign [dict get $sdc in comp] d f
        set arrive [expr {($f ? $fall : 0) + $d}]
        if {!$f} { lappend bad "comp's input delay is not from the falling edge" }
        if {![apply $near $d $t_cmp]} { lappend bad "comp's input delay $d ns, budget t_cmp $t_cmp ns" }
        if {![apply $near $arrive [expr {$tcyc - $t_logic / 2}]]} { lappend bad "comp arrives at $arrive ns, budget [expr {$tcyc - $t_logic / 2}] ns" }
    }
    # b and sample: output delays from the falling edge.
    foreach p {b[*] sample} {
        if {![dict exists $sdc out $p]} { lappend bad "no output delay on $p"; continue }
        lassign [dict get $sdc out $p] d f
        set required [expr {($f ? $fall : $T) - $d}]
        if {!$f} { lappend bad "$p's output delay is not from the falling edge" }
        if {![apply $near $d $t_dac]} { lappend bad "$p's output delay $d ns, budget t_dac $t_dac ns" }
        if {![apply $near $required [expr {$t_logic / 2}]]} { lappend bad "$p required at $required ns, budget [expr {$t_logic / 2}] ns" }
    }
    foreach p {comp} { if {[dict exists $sdc out $p]} { lappend bad "an output delay on the input $p" } }
    foreach p {b[*] sample} { if {[dict exists $sdc in $p]} { lappend bad "an input delay on the output $p" } }
    if {"rst_n" ni [dict get $sdc false]} { lappend bad "rst_n is timed" }
    return $bad
}

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # Mapping: a plausible netlist of the kit's cells with the RTL's ports.
    test synth_map_$kit [string map $K {
        set r [synth_run $::rundir @KIT@]
        puts "cells [dict get $r cells], area [dict get $r area] um2, flip-flops [dict get $r flops], [dict get $r library], [dict get $r secs_synth] s"
        expect {[dict get $r cells] > 50} "more than 50 cells: [dict get $r cells]"
        expect {[dict get $r flops] >= 13} "at least 13 flip-flops (one a decision): [dict get $r flops]"
        expect {[dict get $r area] > 0 && [dict get $r area_seq] > 0 && [dict get $r area_seq] < [dict get $r area]} "areas: [dict get $r area] [dict get $r area_seq]"
        set sum 0
        dict for {ty n} [dict get $r cell_types] { incr sum $n }
        expect {$sum == [dict get $r cells]} "cell types add up to the count"
        set net [dict get $r netlist]
        expect {[verilog_ports $net sar] eq [verilog_ports [file join $t::top rtl sar.v] sar]} \
            "the netlist's ports as the RTL's: [verilog_ports $net sar]"
        expect {![regexp {\$_} [flow::slurp $net]]} "no generic Yosys cell left in the netlist"
        expect {[flow::stale [file join $::rundir @KIT@ adc synth results.tcl]] eq ""} "a fresh result"
    }]

    # Gate level against RTL: the same testbench, the logs equal bit for bit.
    test synth_gatesim_$kit [string map $K {
        lassign [gatesim_run $::rundir @KIT@] rc out r
        puts [string trim $out]
        expect {$rc == 0} "make gatesim to pass:\n$out"
        puts [join [lmap k {conversions cal_frames mismatches identical x_frames pre_off post_off secs_rtl secs_gate} { list $k [dict get $r $k] }] ", "]
        expect {[dict get $r mismatches] == 0 && [dict get $r identical] == 1} "gate-level log equal to the RTL's"
        expect {[dict get $r conversions] >= 256 && [dict get $r conversions] == [dict get $r conversions_gate]} "a few hundred conversions on both"
        expect {[dict get $r x_frames] == 0} "no unknown bit at gate level"
        # The stimulus reached the calibration (the RTL has a cal_en port),
        # so its logic was compared too.
        expect {[dict get $r cal_frames] > 0} "calibration frames in the stimulus"
    }]

    # Planted faults in the netlist: two DAC control bits swapped at the
    # port (b[4] and b[3], 16 and 8 LSB), and the first NAND2 replaced by a
    # NOR2 (same pins in both kits). Each must show mismatches.
    # The fault is in a build output, the netlist make synth wrote, not in
    # the design: a patch of rtl/sar.v would change the RTL side of the
    # comparison too, and the two logs would agree. So synthesis runs once,
    # unchanged; each fault garbles a copy of its output in a run folder of
    # its own, and the gatesim step (flow/gatesim.tcl, unchanged) runs there
    # directly: `make gatesim` would synthesise again first and overwrite it.
    # The step takes the synthesis result as fresh (its inputs, the RTL and
    # the SDC, are unchanged) and simulates the netlist it finds.
    test synth_fault_$kit [string map $K {
        set r0 [synth_run $::rundir @KIT@]
        set text [flow::slurp [dict get $r0 netlist]]
        set swap [string map [list "(b\[4\])" "(b\[3\])" "(b\[3\])" "(b\[4\])"] $text]
        expect {$swap ne $text} "the swap changed the netlist"
        set cell [regsub {(\m[A-Za-z0-9_]*)nand2_1(\s+[^\s(]+\s*\()} $text {\1nor2_1\2} ]
        expect {$cell ne $text} "a NAND2 replaced"
        foreach {name netlist} [list swap $swap cell $cell] {
            set b [file join $::rundir $name]
            set synth [file join $b @KIT@ adc synth]
            file mkdir [file dirname $synth]
            file copy [file join $::rundir @KIT@ adc synth] $synth
            set f [file join $synth sar_mapped.v]
            flow::spit $f $netlist
            set rc [catch {exec tclsh [file join $t::top flow gatesim.tcl] -kit @KIT@ -block adc -build $b -form short 2>@1} out]
            set res [file join $b @KIT@ adc gatesim short results.tcl]
            expect {[file exists $res]} "gatesim wrote its results on the $name fault:\n$out"
            set r [flow::read_results $res]
            puts "$name: exit $rc, [dict get $r mismatches] mismatches (frames and the END line) against [dict get $r conversions] RTL frames"
            expect {$rc != 0} "gatesim to fail on the $name fault"
            expect {[dict get $r mismatches] > 0 && [dict get $r identical] == 0} "mismatches with the $name fault"
            expect {[dict get $r netlist] eq $f && [lsearch -exact [dict get $r _inputs] [list $f [flow::md5 $f]]] >= 0} "the planted netlist simulated"
        }
    }]

    # The SDC against the hand analysis' time budget, and planted SDC faults.
    test synth_sdc_budget_$kit [string map $K {
        make_ok $::rundir KIT=@KIT@ BLOCK=adc hand
        set hand [flow::read_results [file join $::rundir @KIT@ adc hand results.tcl]]
        set text [flow::slurp [file join $t::top constraints sar.sdc]]
        set sdc [sdc_eval $text]
        puts "SDC: period [dict get $sdc period] ns, waveform [dict get $sdc waveform], uncertainty setup [dict get $sdc unc_setup] hold [dict get $sdc unc_hold], comp [dict get $sdc in comp], b [dict get $sdc out b\[*\]]"
        puts "hand: tcyc [dict get $hand tcyc] t_cmp [dict get $hand t_cmp] t_logic [dict get $hand t_logic] t_dac [dict get $hand t_dac]"
        set bad [sdc_disagrees $sdc $hand]
        expect {![llength $bad]} "the SDC to agree with the budget: [join $bad {; }]"
        # Faults: each a text change of the SDC that the check must name.
        set faults [list \
            "period doubled"          {{set tcyc     9.2308} {set tcyc     18.4616}} \
            "input delay doubled"     {{set_input_delay $t_cmp } {set_input_delay [expr {2*$t_cmp}] }} \
            "output delay halved"     {{set_output_delay $t_dac } {set_output_delay [expr {$t_dac/2}] }} \
            "input from rising edge"  {{-clock clk -clock_fall [get_ports comp]} {-clock clk [get_ports comp]}} \
            "ports swapped"           {{[get_ports comp]} {[get_ports {b[*] sample}]} {[get_ports {b[*] sample}]} {[get_ports comp]}} \
            "uncertainty 4 %"         {{-setup [expr {0.02 * $tcyc}]} {-setup [expr {0.04 * $tcyc}]}} \
            "logic share doubled"     {{set sh_logic 0.25} {set sh_logic 0.50}} \
            "reset timed"             {{set_false_path -from [get_ports rst_n]} {}}]
        foreach {what map} $faults {
            set t2 [string map $map $text]
            expect {$t2 ne $text} "the fault '$what' changed the SDC"
            set bad [sdc_disagrees [sdc_eval $t2] $hand]
            puts "$what: [join $bad {; }]"
            expect {[llength $bad] > 0} "the fault '$what' caught"
        }
        # A swap of the comparator's and the DAC's shares would not change
        # the numbers while the budget gives both 45 %: say so, and check
        # the roles on a budget where they differ.
        set h2 [dict merge $hand [dict create t_cmp [expr {0.30 * [dict get $hand tcyc]}] t_dac [expr {0.45 * [dict get $hand tcyc]}]]]
        set fit [string map {{set sh_cmp   0.375} {set sh_cmp   0.30} {set sh_dac   0.375} {set sh_dac   0.45}} $text]
        expect {![llength [sdc_disagrees [sdc_eval $fit] $h2]]} "the SDC rewritten for a 40/10/50 budget agrees with it"
        set swapped [string map {{set_input_delay $t_cmp } {set_input_delay $t_dac } {set_output_delay $t_dac } {set_output_delay $t_cmp }} $fit]
        set bad [sdc_disagrees [sdc_eval $swapped] $h2]
        puts "input and output delays swapped (40/10/50 budget): [join $bad {; }]"
        expect {[llength $bad] > 0} "swapped input and output delays caught"
    }]

    # Static timing: the mapped netlist meets the SDC at the typical and
    # slow Liberty (setup) and at every corner (hold).
    test synth_sta_$kit [string map $K {
        set r [synth_run $::rundir @KIT@]
        expect {[dict get $r sta] ne "none" && [file executable [dict get $r sta]]} "static timing run by OpenSTA: sta [dict get $r sta]"
        foreach c {typ slow fast} { puts "$c: setup [dict get $r setup_$c] ns ([dict get $r path_$c]), hold [dict get $r hold_$c] ns, TNS [dict get $r tns_$c] ns" }
        foreach c {typ slow} {
            expect {[dict get $r setup_$c] >= 0} "setup slack at $c >= 0: [dict get $r setup_$c] ns on [dict get $r path_$c] (critical paths in [file join $::rundir @KIT@ adc synth sta_$c.log])"
        }
        foreach c {typ slow fast} { expect {[dict get $r hold_$c] >= 0} "hold slack at $c >= 0: [dict get $r hold_$c] ns" }
        expect {[dict get $r timing_met] == 1} "timing met"
    }]

    # The timing gate at its edge: on the mapped netlist, with the setup
    # uncertainty raised by the worst slack plus 10 ps the check fails by
    # 10 ps; by the slack less 10 ps it passes by 10 ps. While the design
    # misses timing at the budget's cycle, the edge is found on a cycle
    # doubled until it passes (said so).
    test synth_sta_edge_$kit [string map $K {
        set r [synth_run $::rundir @KIT@]
        expect {[dict get $r sta] ne "none" && [file executable [dict get $r sta]]} "static timing run by OpenSTA: sta [dict get $r sta]"
        source [file join $t::top flow synth.tcl]
        use_kit @KIT@
        set lib [synth::liberty typ]
        set text [flow::slurp [file join $t::top constraints sar.sdc]]
        set tcyc [dict get [sdc_eval $text] period]
        set dir [file join $::rundir edge]
        file mkdir $dir
        set T $tcyc
        for {set k 0} {$k < 10} {incr k} {
            set sdc [file join $dir sar_$k.sdc]
            flow::spit $sdc [string map [list "set tcyc     $tcyc" "set tcyc     $T"] $text]
            set s [synth::sta $dir base_$k [dict get $r netlist] $lib $sdc]
            puts "cycle $T ns: worst setup slack [dict get $s setup] ns"
            if {[dict get $s setup] > 0.02} break
            set T [expr {$T * 2}]
        }
        expect {[dict get $s setup] > 0.02} "a cycle where the netlist passes"
        if {$T != $tcyc} { puts "the design misses timing at $tcyc ns: the edge is tested at $T ns" }
        set u [expr {0.02 * $T + [dict get $s setup]}]
        set past [synth::sta $dir past [dict get $r netlist] $lib $sdc [list "set_clock_uncertainty -setup [expr {$u + 0.010}] \[get_clocks clk\]"]]
        set inside [synth::sta $dir inside [dict get $r netlist] $lib $sdc [list "set_clock_uncertainty -setup [expr {$u - 0.010}] \[get_clocks clk\]"]]
        puts "10 ps past the limit: [dict get $past setup] ns; 10 ps inside: [dict get $inside setup] ns"
        expect {[dict get $past setup] < 0 && abs([dict get $past setup] + 0.010) < 0.002} "negative slack 10 ps past the limit"
        expect {[dict get $inside setup] >= 0 && abs([dict get $inside setup] - 0.010) < 0.002} "positive slack 10 ps inside it"
        # An SDC that leaves inputs untimed (no input delay on the frame
        # control) is refused, not passed.
        set open [file join $dir open.sdc]
        set t2 [string map {{set_input_delay [expr {$tcyc / 2}] -clock clk [get_ports {start cal_en trim_en}]} {}} $text]
        expect {$t2 ne $text} "the planted SDC lost the frame control's input delay"
        flow::spit $open $t2
        set rc [catch {synth::sta $dir open [dict get $r netlist] $lib $open} err]
        puts "untimed inputs: $err"
        expect {$rc && [string match "*missing set_input_delay*" $err]} "an SDC with untimed inputs refused: $err"
    }]
}
