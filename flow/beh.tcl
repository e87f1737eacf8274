# flow/beh.tcl -- the behavioural converter's coherent FFT bench (issue 6):
# the SAR logic (rtl/sar.v, Icarus through d_cosim) with an ideal
# track/hold, a B-source DAC and comparator, converting a -0.5 dBFS sine
# near Nyquist; SNDR, SFDR and ENOB from a Tcl FFT, and SNDR again from a
# four-parameter sine fit.
#   tclsh flow/beh.tcl -kit sky130 -block adc [-form full|short|under|under_short|slow|slow_short]
#                      [-params file] [-cal 0|1]
#                      [-calmethod cal::run|emulate|ideal]
# Forms: full (N = 1024) and short (N = 256) convert a sine near Nyquist at
# the parameter file's rate. The stretch rows' forms (issue 7):
#   under, under_short  N = 1024, 256: an input above fs that aliases to
#       fs/10 (6.875 MHz to 625 kHz at 6.25 MS/s), coherent: fin = fs +
#       J fs/N with J the nearest to N/10 that is coprime with N; the FFT
#       reads bin J. Key sndr_under.
#   slow, slow_short    N = 1024, 128: the 160 kS/s low-rate mode, frame
#       6.25 us with the same bit cycles (tracking takes the rest); a
#       coherent sine near its Nyquist. Key sndr_slow.
# -params: the parameter file (default build/<kit>/adc/hand/beh.tcl, which
#   the hand analysis writes; until it exists, the project's ideal file
#   tests/cases/adc_beh_ideal_<kit>.tcl, said so in the output).
# Writes build/<kit>/adc/beh/<form>/results.tcl; the run folder keeps the
# deck, the logs and codes.txt (raw decisions and codes, one a conversion).

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] dsp.tcl]

namespace eval behflow {
    # The stretch rows' forms: record length, and what changes.
    variable forms {
        under       {n 1024 mode under}
        under_short {n 256  mode under}
        slow        {n 1024 mode slow}
        slow_short  {n 128  mode slow}
    }
    # Undersampling: the input's alias as a fraction of fs (6.875 MHz at
    # 6.25 MS/s aliases to 625 kHz = fs/10). Low-rate mode: its rate.
    variable alias_frac 0.1
    variable slow_rate 160e3
}

# Every form: the bench's own (full, short) and the stretch rows'.
proc behflow::form {name} {
    variable forms
    if {[dict exists [beh::c forms] $name]} { return [dict create n [dict get [beh::c forms] $name] mode nyquist] }
    if {[dict exists $forms $name]} { return [dict get $forms $name] }
    error "unknown form '$name' (have: [concat [dict keys [beh::c forms]] [dict keys $forms]])"
}

# The parameters a mode runs with: the low-rate mode keeps the bit cycle
# and stretches tracking to fill a frame of 1/160 kS/s.
proc behflow::mode_params {p mode} {
    if {$mode ne "slow"} { return $p }
    variable slow_rate
    set tbit [dict get [beh::timing $p] tbit]
    set T [expr {1.0 / $slow_rate}]
    dict set p fs $slow_rate
    dict set p tstrack [expr {$T - [dict get $p ncycles] * $tbit}]
    return $p
}

# The input of a mode: {j fin}, the FFT's signal bin and the frequency.
proc behflow::signal {p n mode} {
    set fs [dict get $p fs]
    if {$mode ne "under"} { return [beh::coherent $n $fs] }
    variable alias_frac
    set best {}
    for {set j 1} {$j < $n / 2} {incr j} {
        if {[beh::gcd $j $n] != 1} continue
        set d [expr {abs($j - $alias_frac * $n)}]
        if {$best eq "" || $d < [lindex $best 1]} { set best [list $j $d] }
    }
    set j [lindex $best 0]
    list $j [expr {$fs * (1.0 + double($j) / $n)}]
}

# beh::ideal_inputs at another input frequency (the undersampled form).
proc behflow::ideal_inputs {p n t0 fin} {
    set t [beh::timing $p]
    set amp [expr {[dict get $p vref] * pow(10, [beh::c amp_dbfs] / 20.0)}]
    set pi [expr {acos(-1)}]
    set ph [expr {[beh::c phase_deg] * $pi / 180}]
    set lsb [beh::lsb $p]
    set tau [expr {[beh::c ron] * [beh::c chold]}]
    set u {}
    for {set m 0} {$m < $n} {incr m} {
        set ts [expr {$t0 + $m * [dict get $t T] - $tau}]
        lappend u [expr {($amp * sin(2 * $pi * $fin * $ts + $ph) + [dict get $p vref]) / $lsb}]
    }
    return $u
}

# The parameter file to use and what it is, e.g. {file "hand analysis"}.
proc behflow::params_file {given} {
    # extracted, extracted:<corner>: the parameter file the C-DAC's bench
    # wrote from the weights of its extraction at that PVT corner (the
    # kit's nominal one unless named; make BLOCK=cdac postsim).
    if {[regexp {^extracted(?::(\S+))?$} $given -> corner]} {
        if {$corner eq ""} { set corner [lindex [flow::pvt_corners] 0] }
        if {$corner ni [flow::pvt_corners]} { error "no PVT corner '$corner' for kit [flow::opt kit] (have: [flow::pvt_corners])" }
        set f [file join [flow::opt build] [flow::opt kit] cdac sim pex $corner beh.tcl]
        if {![file exists $f]} { error "no extracted weights $f (run make KIT=[flow::opt kit] BLOCK=cdac postsim first)" }
        return [list $f "the C-DAC's extracted weights, $corner"]
    }
    if {$given ne ""} { return [list [file normalize $given] "given (-params)"] }
    set hand [file join [flow::opt build] [flow::opt kit] adc hand beh.tcl]
    if {[file exists $hand]} { return [list $hand "hand analysis"] }
    set ideal [file join $flow::top tests cases adc_beh_ideal_[flow::opt kit].tcl]
    return [list $ideal "the project's ideal file: no $hand yet"]
}

# -cal 1 (issue 7): the figures after calibration too. The calibration
# (bt::calibrate: cal::run, the SAR's own in ngspice, on the parameter
# file at its own rate) gives the correction weights; the run's raw words
# are the same whatever the correction, so the codes are rebuilt with them
# (codes.txt gets a third column) and the FFT taken again: keys sndr_cal,
# sfdr_cal, enob_cal (and sndr_under_cal, sndr_slow_cal for the stretch
# forms), corr_cal, cal_method. The plain keys stay those of the
# parameter file's corr_weights (before calibration when they are nominal).
proc behflow::calibrated {f p0 dir n mode} {
    if {[info commands ::bt::calibrate] eq ""} { uplevel #0 [list source [file join $flow::top flow bittrue.tcl]] }
    set cal [bt::calibrate $p0 [file join $dir cal] [flow::opt calmethod]]
    set corr [dict get $cal corr_weights]
    set bits [beh::c bits]
    set raws [beh::raws $dir $n]
    set codes [dsp::codes $raws $corr $bits]
    set old [lmap line [split [string trim [flow::slurp [file join $dir codes.txt]]] \n] { lrange $line 0 1 }]
    flow::spit [file join $dir codes.txt] [join [lmap o $old c $codes { list {*}$o $c }] \n]\n
    set fft [dsp::fft_figures $codes [dict get $f j]]
    foreach k {sndr sfdr enob} { dict set f ${k}_cal [dict get $fft $k] }
    switch -- $mode {
        under { dict set f sndr_under_cal [dict get $fft sndr] }
        slow  { dict set f sndr_slow_cal [dict get $fft sndr] }
    }
    dict set f corr_cal $corr
    dict set f cal_method [dict get $cal method]
    return $f
}

# Every figure of one run, as a dict; dir holds the run.
proc behflow::figures {p dir n log secs {mode nyquist}} {
    set t [beh::timing $p]
    lassign [behflow::signal $p $n $mode] j fin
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
    set ideal [beh::ideal_codes [expr {$mode eq "under" ? [behflow::ideal_inputs $p $n $t0 $fin] : [beh::ideal_inputs $p $n $t0]}]]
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
    # The stretch rows' figures under their own keys.
    dict set f mode $mode
    switch -- $mode {
        under {
            dict set f sndr_under [dict get $f sndr]
            dict set f fin_alias [expr {$fin - [dict get $p fs]}]
        }
        slow { dict set f sndr_slow [dict get $f sndr] }
    }
    return $f
}

proc behflow::report {f p pdesc} {
    set kit [flow::opt kit]
    set T [expr {1.0 / [dict get $f fs]}]
    if {[dict get $f mode] eq "under"} {
        puts [format "behavioural view, %s, form %s: N = %d, J = %d (coprime with N), fin = fs + J/N*fs = %.6f MHz undersampled at fs = %.4g MS/s: alias %.6f MHz in bin J, %.1f dBFS" \
                  $kit [dict get $f form] [dict get $f n] [dict get $f j] [expr {[dict get $f fin] / 1e6}] \
                  [expr {[dict get $f fs] / 1e6}] [expr {[dict get $f fin_alias] / 1e6}] [dict get $f amp_dbfs]]
    } else {
        puts [format "behavioural view, %s, form %s: N = %d, J = %d (coprime with N: the record holds J whole periods), fin = J/N*fs = %.6f MHz, fs = %.4g MS/s, %.1f dBFS" \
                  $kit [dict get $f form] [dict get $f n] [dict get $f j] [expr {[dict get $f fin] / 1e6}] \
                  [expr {[dict get $f fs] / 1e6}] [dict get $f amp_dbfs]]
    }
    puts [format "  clocking: frame %.4g ns = tracking %.4g ns + %d bit cycles of %.4f ns (bit clock %.3f MHz, %d rising edges a frame: the start edge, the decisions, and the result edge one bit period into tracking)" \
              [expr {$T * 1e9}] [expr {[dict get $f tstrack] * 1e9}] [dict get $p ncycles] \
              [expr {[dict get $f tbit] * 1e9}] [expr {[dict get $f fbit] / 1e6}] [expr {[dict get $p ncycles] + 2}]]
    puts "  parameters: [dict get $f params] ($pdesc)"
    puts [format "  cost: %.4f s a conversion (one thread, %d conversions in %.1f s)" \
              [dict get $f secs_per_conv] [dict get $f n] [dict get $f secs_sim]]
    puts [format "  %-16s %-16s %s" row limit "behavioural view"]
    foreach row [spec::rows [list -block adc -kits $kit]] {
        set fig [spec::get $row -figure]
        if {![dict exists $f $fig]} continue
        # A stretch form's record is judged only on its own row.
        if {[dict get $f mode] ne "nyquist" && $fig in {sndr rate}} continue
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
    flow::setup $argv {form full params {} cal 0 calmethod {}}
    if {[flow::opt block] ne "adc"} { error "beh is the ADC's behavioural view: BLOCK=adc" }
    source [file join $flow::top benches adc beh.tcl]
    set form [flow::opt form]
    set fd [behflow::form $form]
    set n [dict get $fd n]
    set mode [dict get $fd mode]
    lassign [behflow::params_file [flow::opt params]] pfile pdesc
    set p [beh::params $pfile]
    if {[dict get $p kit] ne [flow::opt kit]} { error "parameter file $pfile is for kit [dict get $p kit], not [flow::opt kit]" }
    set p0 $p
    set p [behflow::mode_params $p $mode]
    set deck_tpl [file join $flow::top benches adc beh.cir]

    set dir [flow::dir beh $form]
    file delete -force {*}[glob -nocomplain -directory $dir *] [file join $dir .spiceinit]
    set calfiles [expr {[flow::opt cal] ? [list [file join $flow::top flow bittrue.tcl] [file join $flow::top flow cal.tcl]] : {}}]
    flow::inputs [list $pfile $deck_tpl [file join $flow::top benches adc beh.tcl] \
                      [file join $flow::top flow dsp.tcl] \
                      [file join $flow::top rtl sar.v] [file join $flow::top rtl sar_tb_log.v] {*}$calfiles]
    if {$mode eq "under"} {
        # The bench's template, its input frequency the undersampled one.
        lassign [behflow::signal $p $n $mode] j fin
        set tpl [file join $dir beh_under_tpl.cir]
        set text [flow::slurp $deck_tpl]
        if {[string first @FIN@ $text] < 0} { error "$deck_tpl has no @FIN@ field to set the input frequency" }
        flow::spit $tpl [string map [list @FIN@ [format %.12g $fin]] $text]
        set deck [beh::deck $dir $tpl $p $n "[flow::opt kit] $form"]
    } else {
        set deck [beh::deck $dir $deck_tpl $p $n "[flow::opt kit] $form"]
    }
    lassign [beh::simulate $deck] log secs
    set f [behflow::figures $p $dir $n $log $secs $mode]
    dict set f params $pfile
    dict set f deck $deck_tpl
    if {[flow::opt cal]} { set f [behflow::calibrated $f $p0 $dir $n $mode] }
    flow::write_results [file join $dir results.tcl] $f
    behflow::report $f $p $pdesc
    if {[flow::opt cal]} {
        puts [format "  after calibration (%s, the same conversions with its correction %s): SNDR %.2f dB, SFDR %.2f dB, ENOB %.3f bits" \
                  [dict get $f cal_method] [dict get $f corr_cal] [dict get $f sndr_cal] [dict get $f sfdr_cal] [dict get $f enob_cal]]
    }
}
