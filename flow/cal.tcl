# flow/cal.tcl -- the foreground weight calibration of the behavioural
# converter (issue 7, item 4), kit-neutral: the SAR logic (rtl/sar.v)
# measures the weights of its top 4 C-DAC cycles (2048 1024 512 256 LSB
# nominal) with its own lower cycles, in ngspice, on the behavioural bench
# (benches/adc/beh.cir: the parameter file's true weights, offset, noise).
#
# ---- API (stable; other scripts source this file and call it) -------------
#   source flow/cal.tcl
#   cal::run params_file rundir ?-key value ...?
# Runs the calibration in rundir (created; the caller's own files in it are
# left alone) and writes <rundir>/results.tcl; returns the same dict.
# Options:
#   -convert N   normal conversions after the calibration (default 16, at
#                least 1: the first shows the measured weights): their
#                Verilog `code` is compared with dsp::code
#   -kavg K      averaging: 2^K pairs of frames for cycles 0 and 1 (2048,
#                1024), 2^(K+1) for 512, 2^(K+2) for 256 (default 5, the
#                design's: 16 * 2^K = 512 calibration frames)
# results.tcl, "key value" lines (flow::read_results reads them):
#   wcal           the 4 measured weights in LSB, cycle order (2048, 1024,
#                  512, 256 nominal), multiples of 2^-frac
#   corr_weights   the 13 correction weights: wcal, then the nominal
#                  weights of the uncalibrated cycles (what the Verilog
#                  correction uses; a parameter file's corr_weights)
#   wcal_reg       the weight registers as integers (LSB * 2^frac)
#   true_weights   the parameter file's weights of the 4 cycles
#   wcal_err       wcal - true_weights (LSB); wcal_err_max its largest |.|
#   frames         frames simulated (1 + cal_frames + convert); cal_frames
#                  those of the calibration (16 * 2^kavg); convert the
#                  normal ones after it
#   secs           wall-clock seconds of the whole call (compile, ngspice,
#                  reading); secs_sim ngspice's; secs_per_frame
#   code_checked   normal conversions whose Verilog code was compared
#                  with dsp::code of their raw word and corr_weights;
#                  code_mismatch how many differed (0)
#   params_cal     a copy of the parameter file with corr_weights set to
#                  the calibrated list, in rundir (flow/beh.tcl -params
#                  takes it for "after calibration" figures)
#   params kit frac kavg cal_low offset_lsb cmp_noise_lsb
#   ktc_noise_lsb deck, and _inputs (md5 of every file the result is made
#   from: flow::stale reads it)
#
# Command line: tclsh flow/cal.tcl -params FILE -dir RUNDIR [-kavg K]
#   [-convert N]  (prints the weights)
#
# ---- method (rtl/sar.v has the details) -------------------------------------
# Cycles 3, 2, 1, 0 in turn, lowest first, so that each is measured with
# lower cycles that are nominal or already calibrated. For cycle i, 2^K
# pairs of frames: the track/hold self-samples the DAC pattern {cycle i}
# and converts it with cycle i forced 0 (the higher cycles forced 0, the
# lower converting): D0 = W_i + offset; then the pattern {cycle i,
# cycle 7 (32 LSB)} with cycle i forced 1: D1 = 32 + offset. W_i is the
# mean of D0 - D1 + 32 over the pairs: the offset cancels, the comparator
# noise averages (and dithers below an LSB). The weights hold 4
# fractional bits. A lower weight's error enters the higher ones measured
# with it (the MSB's error is its own plus those of 1024, 512, 256, the
# 256's counted 4 times), so the lower cycles get more pairs. Measurable:
# offset > -32 LSB and W_i + offset < 1 + the lower cycles' reach (their
# true weights' sum, W_i,nominal + 63 LSB): with nominal lower weights an
# MSB up to 2048 + 63 LSB, as the redundancy corrects. The comparator
# noise is the dither that resolves the weights below an LSB: a bench
# without noise measures a fractional weight only to within 1 LSB, and
# the errors add up the chain (a few LSB on the MSB).

# Sourced by a flow script that has its own options set: lib.tcl again
# would empty them.
if {[info commands ::flow::read_results] eq ""} { source [file join [file dirname [info script]] lib.tcl] }
if {[info commands ::dsp::code] eq ""} { source [file join [file dirname [info script]] dsp.tcl] }
if {[info commands ::beh::params] eq ""} { source [file join $flow::top benches adc beh.tcl] }

namespace eval cal {
    # The Verilog's nominal weights (sar.v's WNOM) and its calibrated cycles.
    variable nominal {2048 1024 512 256 128 64 64 32 16 8 4 2 1}
    variable ncal 4
    variable defaults {convert 16 kavg 5}
}

# A register value (LSB * 2^frac) in LSB: an integer when it is one.
proc cal::lsb_of {reg frac} {
    if {$reg % (1 << $frac) == 0} { return [expr {$reg >> $frac}] }
    expr {$reg / double(1 << $frac)}
}

# The files a calibration result is made from, with their md5 (the
# _inputs format of flow::write_results).
proc cal::inputs {files} {
    set sums {}
    foreach f [lsort -unique [lmap f $files { file normalize $f }]] { lappend sums [list $f [flow::md5 $f]] }
    return $sums
}

# A copy of a parameter file with some keys replaced.
proc cal::params_with {src dst changes {comment {}}} {
    set lines {}
    if {$comment ne ""} { lappend lines "# $comment" }
    set all [flow::read_results $src]
    dict unset all #
    set all [dict merge $all $changes]
    foreach k [dict keys $all] {
        if {[string match _* $k]} continue
        lappend lines [list $k [dict get $all $k]]
    }
    flow::spit $dst [join $lines \n]\n
}

proc cal::run {params_file rundir args} {
    variable nominal
    variable ncal
    variable defaults
    set t0 [clock milliseconds]
    set o $defaults
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} { error "cal::run: unknown option -$k (have: [dict keys $defaults])" }
        dict set o $k $v
    }
    set params_file [file normalize $params_file]
    set p [beh::params $params_file]
    set nc [dict get $p ncycles]
    if {$nc != [llength $nominal]} { error "cal::run: the SAR logic has [llength $nominal] cycles, $params_file $nc" }
    set kavg [dict get $o kavg]
    if {![string is integer -strict $kavg] || $kavg < 0} { error "cal::run: -kavg must be an integer >= 0" }
    set tpl [file join $flow::top benches adc beh.cir]
    set ncal_frames [expr {16 * (1 << $kavg)}]
    # The first frame converts while the logic sees cal_en; the calibration
    # frames follow it, then the normal conversions.
    set nconv [dict get $o convert]
    if {![string is integer -strict $nconv] || $nconv < 1} { error "cal::run: -convert must be an integer >= 1 (the first normal frame shows the weights)" }
    set frames [expr {1 + $ncal_frames + $nconv}]

    set rundir [file normalize $rundir]
    file mkdir $rundir
    foreach f {results.tcl sar_raw.txt sar_code.txt beh.log beh.cir sar.vvp} { file delete [file join $rundir $f] }
    set deck [beh::deck $rundir $tpl $p $frames "calibration [dict get $p kit]" \
                  [dict create cal 1 vparams [list KAVG $kavg]]]
    lassign [beh::simulate $deck] log secs_sim
    set lg [beh::code_log $rundir]
    set fr [dict get $lg frames]
    if {[llength $fr] != $frames} { error "cal::run: $frames frames wanted, the SAR logged [llength $fr] (see [file join $rundir beh.log])" }
    set frac [dict get $lg frac]

    # The log's frames: normal, calibration, normal.
    set kinds [join [lmap x $fr { dict get $x cal }] ""]
    set want "0[string repeat 1 $ncal_frames][string repeat 0 $nconv]"
    if {$kinds ne $want} { error "cal::run: frame kinds $kinds, want $want" }
    # The weights and cal_done as the first normal frame's result shows
    # them: the SAR writes the last calibrated weight and raises cal_done
    # on the edge after the last calibration frame's result edge (the
    # next frame's first edge), so the last calibration frame's own log
    # line still shows the weight before it (rtl/sar.v, latency).
    set last [lindex $fr [expr {$ncal_frames + 1}]]
    if {![dict get $last cal_done]} { error "cal::run: cal_done not set after the calibration frames" }
    set reg [dict get $last wreg]
    set wcal [lmap r $reg { cal::lsb_of $r $frac }]
    set corr [concat $wcal [lrange $nominal $ncal end]]

    # The Verilog's code against dsp::code on the normal frames after it.
    set bad 0
    foreach x [lrange $fr [expr {$ncal_frames + 1}] end] {
        if {[dict get $x wreg] ne $reg} { error "cal::run: the weight registers changed after the calibration" }
        if {[dsp::code [dict get $x raw] $corr [beh::c bits]] != [dict get $x code]} { incr bad }
    }

    set true [lrange [dict get $p weights] 0 [expr {$ncal - 1}]]
    set err [lmap m $wcal t $true { expr {$m - $t} }]
    set lsb [beh::lsb $p]
    set pcal [file join $rundir params_cal.tcl]
    cal::params_with $params_file $pcal [list corr_weights $corr] \
        "$params_file with the correction weights cal::run measured (flow/cal.tcl)"
    set r [dict create \
        wcal $wcal corr_weights $corr wcal_reg $reg true_weights $true wcal_err $err \
        wcal_err_max [tcl::mathfunc::max {*}[lmap e $err { expr {abs($e)} }]] \
        frames $frames cal_frames $ncal_frames convert $nconv \
        secs_sim $secs_sim secs_per_frame [expr {$secs_sim / $frames}] \
        code_checked $nconv code_mismatch $bad params_cal $pcal \
        params $params_file kit [dict get $p kit] deck $tpl \
        frac $frac kavg [dict get $lg kavg] cal_low [dict get $lg cal_low] \
        offset_lsb [expr {[dict get $p offset] / $lsb}] cmp_noise_lsb [expr {[dict get $p cmp_noise] / $lsb}] \
        ktc_noise_lsb [expr {[dict get $p ktc_noise] / $lsb}]]
    dict set r secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set files [list $params_file $tpl [file join $flow::top benches adc beh.tcl] [file join $flow::top flow cal.tcl] \
                   [file join $flow::top flow dsp.tcl] [file join $flow::top flow lib.tcl] \
                   [file join $flow::top rtl sar.v] [file join $flow::top rtl sar_tb_log.v]]
    dict set r _inputs [cal::inputs $files]
    dict set r _from {}
    flow::write_results [file join $rundir results.tcl] $r 0
    return $r
}

flow::main {
    set o [flow::options $argv [dict merge {params {} dir {}} $cal::defaults]]
    if {[dict get $o params] eq "" || [dict get $o dir] eq ""} { error "usage: tclsh flow/cal.tcl -params FILE -dir RUNDIR \[-kavg K\] \[-convert N\]" }
    set r [cal::run [dict get $o params] [dict get $o dir] {*}[dict remove $o params dir]]
    puts [format "calibration (%s, %s): %d frames (%d calibrating) in %.1f s" [dict get $r kit] [dict get $r params] \
              [dict get $r frames] [dict get $r cal_frames] [dict get $r secs]]
    foreach m [dict get $r wcal] t [dict get $r true_weights] e [dict get $r wcal_err] {
        puts [format "  weight %10.4f LSB  (true %10.4f, error %+.4f)" $m $t $e]
    }
    puts "  corr_weights [dict get $r corr_weights]"
    puts "  code vs dsp::code: [dict get $r code_mismatch] of [dict get $r code_checked] differ"
    puts "  results [file join [file normalize [dict get $o dir]] results.tcl]"
}
