# flow/behmc.tcl -- mismatch Monte Carlo of the behavioural converter in
# the bit-true model (issue 7, item 5): capacitor and resistor mismatch as
# the hand analysis measured it, the comparator's offset before and after
# trim; DNL, INL, missing codes, SNDR and offset before and after
# calibration, and the yield against the converter's rows.
#   tclsh flow/behmc.tcl -kit sky130 -block adc [-runs 30] [-seed 4242]
#                        [-jobs N] [-params file] [-cal emulate|cal::run|ideal]
#
# Draw i uses seed base + i (Tcl's rand(), flow/bittrue.tcl) for all of it:
#  - C-DAC: each unit group of n units (w/8 for a weight w: 256 .. 1 for
#    2048 .. 8 LSB, the redundant 64 as 8 units, the R-DAC's unit) gets a
#    relative error N(0, su/sqrt(n)), so a weight's sigma is 8 su sqrt(w/8)
#    LSB; weights are the groups' share of the total (bt::draw). su: the
#    hand analysis' unit capacitor sigma (build/<kit>/adc/hand/results.tcl,
#    msb_sigma = 8 su sqrt(256)).
#  - R-DAC: each of the 8 string resistors N(1, rdac_step_sigma).
#  - comparator offset: before trim N(0, s) with s the cmp_offset_sigma
#    row's limit (5 LSB); after trim uniform within the cmp_offset_trimmed
#    row's limits (+-0.5 LSB).
#  - noise (SNDR and the calibration): the parameter file's kT/C and
#    comparator noise, the same stream.
# Per draw (after trim; before/after calibration share every conversion):
#  - calibration: bt::calibrate (default emulate: rtl/sar.v's algorithm in
#    the bit-true model, which agrees with cal::run decision for decision
#    without noise, see tests/test_density.tcl; -cal cal::run runs the
#    SAR's calibration in ngspice for each draw, about 6 s each);
#  - static linearity (noise off): a slow ramp, 16 steps a code over the
#    range and 96 LSB beyond each end: its histogram's DNL and INL
#    (end-point) and missing codes, and the transition levels by search
#    (dens::search); DNL is the worst of both methods and both signs;
#  - SNDR: a coherent -0.5 dBFS sine near Nyquist, N = 1024, with noise;
#  - offset: the code the best-fit line of the searched transition levels
#    gives at 0 V, less 2048 (dens::search_figures), after trim and
#    calibration, and before both.
# Yield: the fraction of draws meeting adc_dnl, adc_missing, adc_sndr,
# adc_offset, and all four, before calibration (and trim) and after; and
# adc_offset after trim with the nominal correction (yield_offset_trim),
# which separates the trim's share from the calibration's.
# Writes build/<kit>/adc/behmc/n<runs>/results.tcl and samples.tcl.

source [file join [file dirname [info script]] beh.tcl]
source [file join [file dirname [info script]] bittrue.tcl]
source [file join [file dirname [info script]] density.tcl]

namespace eval behmc {
    variable ramp_hits 16
    variable sine_n 1024
    variable rows {adc_dnl dnl adc_missing missing adc_sndr sndr adc_offset offset}
}

# One draw: a dict of its figures. p0: the parameter dict (nominal
# weights, its noise); mm: {su rs}; os: {sigma trimmed} in LSB.
proc behmc::draw {p0 mm os seed method dir} {
    variable ramp_hits; variable sine_n
    lassign [behmc::sample $p0 $mm $os $seed] p ob oa
    set lsb [beh::lsb $p]
    set bits [beh::c bits]
    set cal [bt::calibrate $p [file join $dir cal$seed] $method]
    set corrs [dict create before [bt::nominal $p] after [dict get $cal corr_weights]]
    set f [dict create seed $seed offset_drawn_before $ob offset_drawn $oa \
               weights [lmap w [dict get $p weights] { format %.5f $w }] \
               rdac_levels [lmap w [dict get $p rdac_levels] { format %.5f $w }] \
               wcal [dict get $cal wcal] \
               wcal_err [lmap a [dict get $cal wcal] t [lrange [dict get $p weights] 0 3] { format %.4f [expr {$a - $t}] }]]
    # Static linearity, noise off.
    set m [bt::model $p]
    set st [dens::static $m $corrs $ramp_hits]
    foreach name {before after} {
        set sfx [expr {$name eq "after" ? "" : "_before"}]
        set x [dict get $st $name]
        foreach k {dnl dnl_max dnl_min missing inl zero_width} { dict set f $k$sfx [dict get $x $k] }
        dict set f dnl_hist$sfx [dict get $x hist dnl]
        dict set f dnl_search$sfx [dict get $x search dnl]
        dict set f offset_search$sfx [dict get $x offset]
    }
    # The offset after trim and calibration, and before both (the
    # untrimmed offset, the nominal correction: one more search).
    dict set f offset [dict get $f offset_search]
    # Trimmed, nominal correction: the offset the trim alone leaves.
    dict set f offset_trim [dict get $f offset_search_before]
    set pb $p
    dict set pb offset [expr {$ob * $lsb}]
    set lb [dens::search [bt::model $pb] [dict create before [bt::nominal $p]] $ramp_hits]
    dict set f offset_before [dict get [dens::search_figures [dict get $lb before] $bits] offset]
    # SNDR with noise.
    lassign [beh::coherent $sine_n [dict get $p fs]] j
    set mid [expr {1 << ($bits - 1)}]
    set a [expr {$mid * pow(10, [beh::c amp_dbfs] / 20.0)}]
    set ph [expr {[beh::c phase_deg] * acos(-1) / 180}]
    set sraws [bt::raws $m [bt::sine $sine_n $j $mid $a $ph] 1]
    foreach name {before after} {
        set sfx [expr {$name eq "after" ? "" : "_before"}]
        set ff [dsp::fft_figures [bt::codes $sraws [dict get $corrs $name] $bits] $j]
        dict set f sndr$sfx [dict get $ff sndr]
        dict set f sfdr$sfx [dict get $ff sfdr]
    }
    return $f
}

# The drawn converter of a seed: {p offset_before_trim offset_after_trim}
# (offsets in LSB; p carries the trimmed one, and the seed for its noise).
# The rand() stream goes on from here into the calibration and the noise.
proc behmc::sample {p0 mm os seed} {
    bt::seed $seed
    set p [bt::draw $p0 [dict get $mm su] [dict get $mm rs]]
    lassign $os sigma trimmed
    set ob [expr {$sigma * [bt::gauss]}]
    set oa [expr {$trimmed * (2.0 * rand() - 1.0)}]
    dict set p offset [expr {$oa * [beh::lsb $p]}]
    dict set p seed $seed
    list $p $ob $oa
}

# Worker: draws first .. last into a file, one "seed {dict}" line each.
proc behmc::work {p0 mm os base first last method dir out} {
    set lines {}
    for {set i $first} {$i <= $last} {incr i} {
        set f [behmc::draw $p0 $mm $os [expr {$base + $i}] $method $dir]
        lappend lines [list $i $f]
    }
    flow::spit $out [join $lines \n]\n
}

# Yields and statistics over the draws (a list of dicts).
proc behmc::summary {draws} {
    variable rows
    set n [llength $draws]
    set s [dict create runs $n]
    foreach sfx {{} _before} {
        set all 0
        foreach d $draws {
            set ok 1
            foreach {row key} $rows {
                if {[spec::judge $row [dict get $d $key$sfx]] ne "pass"} { set ok 0 }
            }
            incr all $ok
        }
        dict set s yield_all$sfx [expr {double($all) / $n}]
        foreach {row key} $rows {
            set pass 0
            set vals [lmap d $draws { dict get $d $key$sfx }]
            foreach v $vals { if {[spec::judge $row $v] eq "pass"} { incr pass } }
            dict set s yield_$key$sfx [expr {double($pass) / $n}]
            set sorted [lsort -real $vals]
            dict set s ${key}_min$sfx [lindex $sorted 0]
            dict set s ${key}_max$sfx [lindex $sorted end]
            dict set s ${key}_median$sfx [lindex $sorted [expr {$n / 2}]]
            # The worst draw for the row: furthest outside, or closest to a limit.
            set lo [spec::get $row -min]; set hi [spec::get $row -max]
            dict set s ${key}_worst$sfx [expr {$lo ne "" && $hi ne "" ? [dens::worst [lindex $sorted end] [lindex $sorted 0]] : ($lo ne "" ? [lindex $sorted 0] : [lindex $sorted end])}]
        }
        set v [lmap d $draws { dict get $d inl$sfx }]
        dict set s inl_worst$sfx [dens::worst [tcl::mathfunc::max {*}$v] [tcl::mathfunc::min {*}$v]]
    }
    # The offset after trim with the nominal correction: the trim's share.
    set v [lmap d $draws { dict get $d offset_trim }]
    dict set s yield_offset_trim [expr {[llength [lmap x $v { if {[spec::judge adc_offset $x] ne "pass"} continue; set x }]] / double($n)}]
    dict set s offset_trim_worst [dens::worst [tcl::mathfunc::max {*}$v] [tcl::mathfunc::min {*}$v]]
    # Calibration error of the MSB over the draws.
    set e [lmap d $draws { lindex [dict get $d wcal_err] 0 }]
    set m [expr {[tcl::mathop::+ {*}$e] / double($n)}]
    set ss 0.0
    foreach x $e { set ss [expr {$ss + ($x - $m) ** 2}] }
    dict set s wcal_err_msb_mean $m
    dict set s wcal_err_msb_sigma [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]
    return $s
}

proc behmc::report {s o} {
    puts [format "behavioural Monte Carlo, %s: %d draws, seeds %d + i, calibration %s, unit cap sigma %.4f %%, R-DAC step sigma %.4f LSB, offset sigma before trim %.2f LSB, after trim uniform +-%.2f LSB (%.1f s)" \
              [flow::opt kit] [dict get $s runs] [dict get $o seed] [dict get $o cal] [expr {100 * [dict get $o su]}] \
              [dict get $o rs] [dict get $o sigma] [dict get $o trimmed] [dict get $o secs]]
    puts [format "  %-12s %-14s %-36s %-36s" row limit "before calibration (and trim)" "after"]
    puts [format "  %-12s %-14s %-36s %-36s" "" "" "yield   worst    median" "yield   worst    median"]
    foreach {row key} $behmc::rows {
        set b [format "%5.1f %%  %-8.4g %-8.4g" [expr {100 * [dict get $s yield_${key}_before]}] [dict get $s ${key}_worst_before] [dict get $s ${key}_median_before]]
        set a [format "%5.1f %%  %-8.4g %-8.4g" [expr {100 * [dict get $s yield_$key]}] [dict get $s ${key}_worst] [dict get $s ${key}_median]]
        puts [format "  %-12s %-14s %-36s %-36s" $row [spec::limit_text $row] $b $a]
    }
    puts [format "  %-12s %-14s %5.1f %%%-29s %5.1f %%" all "" [expr {100 * [dict get $s yield_all_before]}] "" [expr {100 * [dict get $s yield_all]}]]
    puts [format "  INL worst: %.3f LSB before, %.3f after; MSB calibration error %.3f +- %.3f LSB; offset after trim alone (nominal correction): yield %.1f %%, worst %.3f LSB" \
              [dict get $s inl_worst_before] [dict get $s inl_worst] [dict get $s wcal_err_msb_mean] [dict get $s wcal_err_msb_sigma] \
              [expr {100 * [dict get $s yield_offset_trim]}] [dict get $s offset_trim_worst]]
}

flow::main {
    flow::setup $argv {runs 30 seed 4242 jobs 1 params {} cal emulate worker {} first 0 last 0 out {}}
    if {[flow::opt block] ne "adc"} { error "behmc is the ADC's Monte Carlo: BLOCK=adc" }
    source [file join $flow::top benches adc beh.tcl]
    lassign [behflow::params_file [flow::opt params]] pfile pdesc
    set p0 [beh::params $pfile]
    if {[dict get $p0 kit] ne [flow::opt kit]} { error "parameter file $pfile is for kit [dict get $p0 kit], not [flow::opt kit]" }
    set hfile [file join [flow::opt build] [flow::opt kit] adc hand results.tcl]
    set hand [flow::read_results $hfile]
    if {![dict size $hand]} { error "no hand analysis results $hfile: run make hand BLOCK=adc KIT=[flow::opt kit] first" }
    set mm [bt::kit_mismatch $hand]
    set os [list [spec::get cmp_offset_sigma -max] [spec::get cmp_offset_trimmed -max]]
    set runs [flow::opt runs]
    set dir [flow::dir behmc n$runs]
    if {[flow::opt worker] ne ""} {
        behmc::work $p0 $mm $os [flow::opt seed] [flow::opt first] [flow::opt last] [flow::opt cal] $dir [flow::opt out]
        exit 0
    }
    set t0 [clock milliseconds]
    file delete -force {*}[glob -nocomplain -directory $dir *]
    set calf [file join $flow::top flow cal.tcl]
    flow::inputs [list $pfile [file join $flow::top benches adc beh.tcl] [file join $flow::top flow dsp.tcl] \
                      [file join $flow::top flow bittrue.tcl] [file join $flow::top flow density.tcl] \
                      [file join $flow::top flow beh.tcl] [file join $flow::top spec rows.tcl] \
                      [file join $flow::top rtl sar.v] {*}[expr {[file exists $calf] ? [list $calf] : {}}]] [list $hfile]
    # Draws spread over the workers, each a tclsh of this script.
    set jobs [expr {max(1, min([flow::opt jobs], $runs))}]
    set per [expr {($runs + $jobs - 1) / $jobs}]
    set work {}
    set outs {}
    for {set w 0; set first 0} {$first < $runs} {incr w; incr first $per} {
        set last [expr {min($runs - 1, $first + $per - 1)}]
        set out [file join $dir part$w.tcl]
        lappend outs $out
        lappend work [list $dir part$w.log tclsh [file normalize $::argv0] -kit [flow::opt kit] -block adc \
                          -build [flow::opt build] -runs $runs -seed [flow::opt seed] -params $pfile -cal [flow::opt cal] \
                          -worker 1 -first $first -last $last -out $out]
    }
    flow::parallel $jobs $work
    set draws {}
    set lines {}
    foreach out $outs {
        if {![file exists $out]} { error "a Monte Carlo worker wrote no $out (see [file rootname $out].log)" }
        foreach line [split [string trim [flow::slurp $out]] \n] {
            lassign $line i d
            lappend draws $d
            lappend lines [list $i $d]
        }
    }
    if {[llength $draws] != $runs} { error "[llength $draws] draws, want $runs" }
    flow::spit [file join $dir samples.tcl] [join $lines \n]\n
    set s [behmc::summary $draws]
    set o [dict create seed [flow::opt seed] cal [flow::opt cal] su [dict get $mm su] rs [dict get $mm rs] \
               sigma [lindex $os 0] trimmed [lindex $os 1] secs [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set r [dict merge $s $o [dict create params $pfile samples [file join $dir samples.tcl]]]
    flow::write_results [file join $dir results.tcl] $r
    behmc::report $s $o
}
