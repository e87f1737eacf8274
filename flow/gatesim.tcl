# flow/gatesim.tcl -- the mapped SAR logic at gate level against its RTL
# (issue 7, item 7): one testbench (rtl/sar_gatesim_tb.v: clock, reset,
# start, a DAC and comparator model in reals, the calibration sequence),
# compiled twice with Icarus: on rtl/sar.v, and on the netlist make synth
# wrote (build/<kit>/adc/synth/sar_mapped.v) with the kit's cell models.
# The two logs must agree bit for bit.
#   tclsh flow/gatesim.tcl -kit sky130 -block adc [-form full|short]
# -form: short (32 frames before the calibration, 256 after) for CI; full
#   (256 before, 4096 after) by default. The calibration's own frames
#   come between (128 with the RTL's KAVG = 4).
# Writes build/<kit>/adc/gatesim/<form>/: rtl.txt and gate.txt (the logs),
# the compile and run logs, results.tcl: conversions (frames of each log),
# cal_frames, mismatches (frames whose lines differ, and a missing END line
# counts as one), first_mismatch, identical (1 when the files are equal),
# x_frames (frames of the gate log with an unknown bit) and the bench's
# own sanity figures (codes more than 1 LSB from the ideal before and
# after the calibration, as both logs give them).
# A mismatch ends the step with an error after the results are written.

source [file join [file dirname [info script]] lib.tcl]

namespace eval gatesim {
    variable tb_top sar_gatesim_tb
    variable forms {short {NPRE 32 NPOST 256} full {NPRE 256 NPOST 4096}}
}

# Compile with Icarus into dir/name.vvp; returns the vvp file. Icarus
# prints "sorry" for timing constructs it skips in the cell models (their
# specify blocks): not an error; an "error" line or a missing output is.
proc gatesim::compile {dir name files defines params} {
    variable tb_top
    set vvp [file join $dir $name.vvp]
    file delete -force $vvp
    set cmd [list iverilog -g2005 -s $tb_top -o $vvp]
    foreach d $defines { lappend cmd -D$d }
    dict for {k v} $params { lappend cmd -P$tb_top.$k=$v }
    set log [flow::run $dir $name.compile.log {*}$cmd {*}$files]
    if {[regexp -nocase -line {^.*\merror\M.*$} $log err] || ![file exists $vvp]} {
        error "iverilog $name failed: $err (see [file join $dir $name.compile.log])"
    }
    return $vvp
}

# Run a compiled bench; its log is dir/<log>. Returns the log's lines.
proc gatesim::simulate {dir name vvp log} {
    file delete -force [file join $dir $log]
    flow::run $dir $name.run.log vvp -n $vvp
    set f [file join $dir $log]
    if {![file exists $f]} { error "the $name simulation wrote no log (see [file join $dir $name.run.log])" }
    split [string trimright [flow::slurp $f] \n] \n
}

# The END line's figures as a dict ({} when the bench did not finish).
proc gatesim::summary {lines} {
    set last [lindex $lines end]
    if {[lindex $last 0] ne "END"} { return {} }
    lrange $last 1 end
}

# Frame lines (F ...) of a log.
proc gatesim::frames {lines} { lsearch -all -inline -glob $lines {F *} }

flow::main {
    flow::setup $argv [dict create form full]
    if {[flow::opt block] ne "adc"} { error "gatesim: the SAR logic belongs to BLOCK=adc, not [flow::opt block]" }
    set form [flow::opt form]
    if {![dict exists $gatesim::forms $form]} { error "unknown form '$form' (short or full)" }
    set dir [flow::dir gatesim $form]
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set tb [file join $flow::top rtl sar_gatesim_tb.v]
    set rtl [file join $flow::top rtl sar.v]
    set synthres [file join [flow::opt build] [flow::opt kit] adc synth results.tcl]
    set netlist [file join [file dirname $synthres] sar_mapped.v]
    if {![file exists $netlist]} { error "no mapped netlist $netlist: run make synth first" }
    set why [flow::stale $synthres]
    if {$why ne ""} { error "the mapped netlist is stale ($why): run make synth again" }
    set from [list $synthres]
    set models [kit::get stdcell_verilog]
    foreach m $models { if {![file exists $m]} { error "nokit: [flow::opt kit] lacks its cell model $m" } }
    flow::inputs [list $tb $rtl $netlist] $from

    set params [dict get $gatesim::forms $form]
    set t0 [clock milliseconds]
    set vr [gatesim::compile $dir rtl [list $tb $rtl] {} [dict merge $params {LOG "\"rtl.txt\""}]]
    set vg [gatesim::compile $dir gate [list $tb $netlist {*}$models] [kit::get stdcell_verilog_defines] \
                [dict merge $params {LOG "\"gate.txt\""}]]
    set t1 [clock milliseconds]
    set lr [gatesim::simulate $dir rtl $vr rtl.txt]
    set t2 [clock milliseconds]
    set lg [gatesim::simulate $dir gate $vg gate.txt]
    set t3 [clock milliseconds]

    set sr [gatesim::summary $lr]
    if {![dict size $sr]} { error "the RTL simulation did not finish (see [file join $dir rtl.run.log])" }
    set fr [gatesim::frames $lr]
    set fg [gatesim::frames $lg]
    # Frame by frame; a frame missing on one side is a mismatch.
    set mism 0; set first ""
    set n [expr {max([llength $fr], [llength $fg])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $fr $i] ne [lindex $fg $i]} {
            incr mism
            if {$first eq ""} { set first [list rtl [lindex $fr $i] gate [lindex $fg $i]] }
        }
    }
    set sg [gatesim::summary $lg]
    if {$sg ne $sr} {
        incr mism
        if {$first eq ""} { set first [list rtl [lindex $lr end] gate [lindex $lg end]] }
    }
    set xf [llength [lsearch -all -regexp $fg {[xXzZ]}]]
    set f [dict create form $form netlist $netlist testbench $tb \
               conversions [llength $fr] conversions_gate [llength $fg] \
               cal_frames [dict get $sr cal_frames] mismatches $mism first_mismatch $first \
               identical [expr {[flow::slurp [file join $dir rtl.txt]] eq [flow::slurp [file join $dir gate.txt]]}] \
               x_frames $xf \
               pre_off [dict get $sr pre_off] post_off [dict get $sr post_off] post_maxerr [dict get $sr post_maxerr] \
               models $models defines [kit::get stdcell_verilog_defines] \
               secs_compile [expr {($t1 - $t0) / 1000.0}] secs_rtl [expr {($t2 - $t1) / 1000.0}] \
               secs_gate [expr {($t3 - $t2) / 1000.0}]]
    flow::write_results [file join $dir results.tcl] $f
    puts [format "%s adc gatesim (%s): %d conversions (%d calibration frames), RTL %.2f s, gate level %.2f s: %s" \
              [flow::opt kit] $form [llength $fr] [dict get $sr cal_frames] [expr {($t2 - $t1) / 1000.0}] \
              [expr {($t3 - $t2) / 1000.0}] \
              [expr {$mism == 0 ? "gate-level log equal to the RTL's, bit for bit" : "$mism frames differ"}]]
    puts "  codes more than 1 LSB off the ideal: [dict get $sr pre_off] before the calibration, [dict get $sr post_off] after (largest error [dict get $sr post_maxerr] LSB)"
    if {$mism} {
        error "gate level and RTL differ in $mism frames; first: rtl {[dict get $first rtl]} gate {[dict get $first gate]}"
    }
}
