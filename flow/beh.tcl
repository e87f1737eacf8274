# flow/beh.tcl -- the behavioural converter's coherent FFT bench (issue 6):
# the SAR logic (rtl/sar.v, Icarus through d_cosim) with an ideal
# track/hold, a B-source DAC and comparator, converting a -0.5 dBFS sine
# near Nyquist; SNDR, SFDR and ENOB from a Tcl FFT, and SNDR again from a
# four-parameter sine fit.
#   tclsh flow/beh.tcl -kit sky130 -block adc [-form full|short]
#                      [-params file] [-deck template]
# -params: the parameter file (default build/<kit>/adc/hand/beh.tcl, which
#   the hand analysis writes; until it exists, the project's ideal file
#   tests/cases/adc_beh_ideal_<kit>.tcl, said so in the output).
# -deck: a replacement for benches/adc/beh.cir (planted faults).
# Writes build/<kit>/adc/beh/<form>/results.tcl; the run folder keeps the
# deck, the logs and codes.txt (raw decisions and codes, one a conversion).

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] dsp.tcl]

namespace eval behflow {}

# The parameter file to use and what it is, e.g. {file "hand analysis"}.
proc behflow::params_file {given} {
    if {$given ne ""} { return [list [file normalize $given] "given (-params)"] }
    set hand [file join [flow::opt build] [flow::opt kit] adc hand beh.tcl]
    if {[file exists $hand]} { return [list $hand "hand analysis"] }
    set ideal [file join $flow::top tests cases adc_beh_ideal_[flow::opt kit].tcl]
    return [list $ideal "the project's ideal file: no $hand yet"]
}

# Every figure of one run, as a dict; dir holds the run.
proc behflow::figures {p dir n log secs} {
    set t [beh::timing $p]
    lassign [beh::coherent $n [dict get $p fs]] j fin
    set bits [beh::c bits]
    set raws [beh::raws $dir $n]
    set codes [dsp::codes $raws [dict get $p corr_weights] $bits]
    flow::spit [file join $dir codes.txt] [join [lmap r $raws c $codes { list $r $c }] \n]\n

    set f [dict create form [flow::opt form] n $n j $j fin $fin fs [dict get $p fs] \
               amp_dbfs [beh::c amp_dbfs] bits $bits conversions [llength $codes]]
    # Coherent FFT.
    set fft [dsp::fft_figures $codes $j]
    foreach k {sndr sfdr enob spur_bin} { dict set f $k [dict get $fft $k] }
    # Four-parameter sine fit from the three-parameter start at bin J.
    set pi [expr {acos(-1)}]
    set fit [dsp::sinefit4 $codes [expr {2 * $pi * $j / $n}]]
    dict set f sndr_fit [dict get $fit sndr_fit]
    dict set f enob_fit [dsp::enob [dict get $fit sndr_fit]]
    dict set f fit_amp [dict get $fit amp]
    dict set f fit_offset [dict get $fit offset]
    dict set f fit_phase [dict get $fit phase]
    dict set f fit_fin [expr {[dict get $fit w] / (2 * $pi) * [dict get $p fs]}]
    dict set f fit_iterations [dict get $fit iterations]
    dict set f fit_resid_ms [dict get $fit resid_ms]

    # Sampling instants as simulated: the first, and the frame period held.
    set m [flow::meas_values $log]
    foreach k {tsample_first tsample_last} {
        if {![dict exists $m $k]} { error "the bench did not measure $k (see [file join $dir beh.log])" }
    }
    set t0 [dict get $m tsample_first]
    set period [expr {([dict get $m tsample_last] - $t0) / ($n - 1)}]
    if {abs($period - [dict get $t T]) > 1e-4 * [dict get $t T]} {
        error "sampling period [format %.6g $period] s, not the frame's [dict get $t T] s"
    }
    dict set f tsample $t0
    dict set f tsample_period $period
    # One conversion a frame: N frames gave N codes (beh::raws checks).
    dict set f rate [dict get $p fs]

    # The ideal it is compared with: an ideal 12-bit quantiser of the very
    # same input samples (this amplitude, phase, N), and the textbook
    # 6.02 bits + 1.76 dB + the amplitude in dBFS; with noise, that
    # quantisation noise (LSB^2/12) plus the kT/C and comparator variances.
    set ideal [beh::ideal_codes [beh::ideal_inputs $p $n $t0]]
    dict set f sndr_ideal [dict get [dsp::fft_figures $ideal $j] sndr]
    dict set f codes_off_ideal [llength [lmap a $codes b $ideal { if {$a == $b} continue; list $a }]]
    dict set f sndr_textbook [expr {6.02 * $bits + 1.76 + [beh::c amp_dbfs]}]
    set lsb [beh::lsb $p]
    set ktc [expr {[dict get $p ktc_noise] / $lsb}]
    set cmp [expr {[dict get $p cmp_noise] / $lsb}]
    set amp [expr {(1 << ($bits - 1)) * pow(10, [beh::c amp_dbfs] / 20.0)}]
    dict set f sndr_analytic [dsp::db [expr {$amp * $amp / 2 / (1 / 12.0 + $ktc * $ktc + $cmp * $cmp)}]]
    dict set f ktc_noise_lsb $ktc
    dict set f cmp_noise_lsb $cmp
    dict set f offset_lsb [expr {[dict get $p offset] / $lsb}]

    # Clocking and cost.
    dict set f tstrack [dict get $t tstrack]
    dict set f tbit [dict get $t tbit]
    dict set f fbit [expr {1.0 / [dict get $t tbit]}]
    dict set f secs_sim $secs
    dict set f secs_per_conv [expr {$secs / $n}]
    return $f
}

proc behflow::report {f p pdesc} {
    set kit [flow::opt kit]
    set T [expr {1.0 / [dict get $f fs]}]
    puts [format "behavioural view, %s, form %s: N = %d, J = %d (coprime with N: the record holds J whole periods), fin = J/N*fs = %.6f MHz, fs = %.4g MS/s, %.1f dBFS" \
              $kit [dict get $f form] [dict get $f n] [dict get $f j] [expr {[dict get $f fin] / 1e6}] \
              [expr {[dict get $f fs] / 1e6}] [dict get $f amp_dbfs]]
    puts [format "  clocking: frame %.4g ns = tracking %.4g ns + %d bit cycles of %.4f ns (bit clock %.3f MHz, %d rising edges a frame, none while tracking)" \
              [expr {$T * 1e9}] [expr {[dict get $f tstrack] * 1e9}] [dict get $p ncycles] \
              [expr {[dict get $f tbit] * 1e9}] [expr {[dict get $f fbit] / 1e6}] [expr {[dict get $p ncycles] + 1}]]
    puts "  parameters: [dict get $f params] ($pdesc)"
    puts [format "  cost: %.4f s a conversion (one thread, %d conversions in %.1f s)" \
              [dict get $f secs_per_conv] [dict get $f n] [dict get $f secs_sim]]
    puts [format "  %-16s %-16s %s" row limit "behavioural view"]
    foreach row [spec::rows [list -block adc -kits $kit]] {
        set fig [spec::get $row -figure]
        if {![dict exists $f $fig]} continue
        set v [dict get $f $fig]
        puts [format "  %-16s %-16s %-10s %s  (%s)" $row [spec::limit_text $row] \
                  "[spec::show $row $v] [spec::get $row -unit]" [spec::judge $row $v] [spec::get $row -note]]
    }
    puts [format "  %-16s %-16s %.2f dB (sine fit: SNDR %.2f dB; ideal quantiser of the same samples %.2f dB, %d codes off it; textbook %.2f dB; with the noise given %.2f dB)" \
              sndr "" [dict get $f sndr] [dict get $f sndr_fit] [dict get $f sndr_ideal] \
              [dict get $f codes_off_ideal] [dict get $f sndr_textbook] [dict get $f sndr_analytic]]
    puts [format "  %-16s %-16s %.2f dB (largest spur in bin %d)" sfdr "" [dict get $f sfdr] [dict get $f spur_bin]]
    puts [format "  %-16s %-16s %.3f bits (fit %.3f)" enob "" [dict get $f enob] [dict get $f enob_fit]]
}

flow::main {
    flow::setup $argv {form full params {} deck {}}
    if {[flow::opt block] ne "adc"} { error "beh is the ADC's behavioural view: BLOCK=adc" }
    source [file join $flow::top benches adc beh.tcl]
    set form [flow::opt form]
    if {![dict exists [beh::c forms] $form]} { error "unknown form '$form' (have: [dict keys [beh::c forms]])" }
    set n [dict get [beh::c forms] $form]
    lassign [behflow::params_file [flow::opt params]] pfile pdesc
    set p [beh::params $pfile]
    if {[dict get $p kit] ne [flow::opt kit]} { error "parameter file $pfile is for kit [dict get $p kit], not [flow::opt kit]" }
    set deck_tpl [expr {[flow::opt deck] eq "" ? [file join $flow::top benches adc beh.cir] : [file normalize [flow::opt deck]]}]

    set dir [flow::dir beh $form]
    file delete -force {*}[glob -nocomplain -directory $dir *] [file join $dir .spiceinit]
    flow::inputs [list $pfile $deck_tpl [file join $flow::top benches adc beh.tcl] \
                      [file join $flow::top flow dsp.tcl] \
                      [file join $flow::top rtl sar.v] [file join $flow::top rtl sar_tb_log.v]]
    set deck [beh::deck $dir $deck_tpl $p $n "[flow::opt kit] $form"]
    lassign [beh::simulate $deck] log secs
    set f [behflow::figures $p $dir $n $log $secs]
    dict set f params $pfile
    dict set f deck $deck_tpl
    flow::write_results [file join $dir results.tcl] $f
    behflow::report $f $p $pdesc
}
