# flow/behds.tcl -- the behavioural converter's datasheet (issue 7, item 7):
# reports/adc-beh-<kit>.md and its plots, from the result files of the
# behavioural benches (make behviews runs them: beh full/under/slow with
# CAL=1, density, carry, behmc). Nothing here is typed by hand.
#   tclsh flow/behds.tcl -kit sky130 -block adc [-build dir] [-out reports] [-form full|short]
# -form short reads the short forms (beh short/under_short/slow_short,
# density short, carry short) for a quick look or a test.

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] dsp.tcl]
source [file join [file dirname [info script]] plot.tcl]
namespace eval behds {
    variable forms {
        full  {beh full under under slow slow density full carry full}
        short {beh short under under_short slow slow_short density short carry short}
    }
}

proc behds::res {args} {
    set f [file join [flow::opt build] [flow::opt kit] adc {*}$args results.tcl]
    set r [flow::read_results $f]
    if {![dict size $r]} { error "no results $f: run make behviews BLOCK=adc KIT=[flow::opt kit] first" }
    dict set r _file $f
    return $r
}
proc behds::form {what} { dict get [dict get $behds::forms [flow::opt form]] $what }

# The Monte Carlo with the most draws.
proc behds::mc {} {
    set best {}
    foreach d [glob -nocomplain -directory [file join [flow::opt build] [flow::opt kit] adc behmc] -type d n*] {
        set n [string range [file tail $d] 1 end]
        if {[string is integer -strict $n] && [file exists [file join $d results.tcl]] && ($best eq "" || $n > [lindex $best 0])} {
            set best [list $n $d]
        }
    }
    if {$best eq ""} { error "no Monte Carlo results: run make behmc BLOCK=adc KIT=[flow::opt kit]" }
    behds::res behmc n[lindex $best 0]
}

proc behds::num {v {fmt %.4g}} { expr {[string is double -strict $v] ? [format $fmt $v] : $v} }
# A row's value as the table shows it: LSB to 3 decimals, dB to 2.
proc behds::val {row v} {
    if {![string is double -strict $v]} { return $v }
    switch -- [spec::get $row -unit] {
        LSB { return [format %.3f [expr {abs($v) < 5e-4 ? 0.0 : $v}]] }
        dB { return [format %.2f $v] }
        count { return [format %d [expr {int($v)}]] }
        default { return [spec::show $row $v] }
    }
}
proc behds::pct {v} { format "%.0f %%" [expr {100.0 * $v}] }

# The spectrum of the full FFT's codes after calibration, in dBFS against
# MHz, the signal and harmonics 2..5 (folded into the first Nyquist zone)
# marked.
proc behds::fft_plot {png b dir} {
    set rows [split [string trim [flow::slurp [file join $dir codes.txt]]] \n]
    set codes [lmap r $rows { lindex $r end }]
    set n [llength $codes]
    set p [dsp::spectrum $codes]
    set fs [dict get $b fs]
    set fsq [expr {(2048.0 ** 2) / 2}]
    set xs {}; set ys {}
    for {set k 1} {$k < [llength $p]} {incr k} {
        lappend xs [expr {$k * $fs / $n / 1e6}]
        lappend ys [expr {10 * log10(max([lindex $p $k], 1e-30) / $fsq)}]
    }
    set base [plot::base $png]
    plot::data $base.spec.dat [list $xs $ys]
    set j [dict get $b j]
    set marks {}
    foreach h {1 2 3 4 5} {
        set k [expr {($h * $j) % $n}]
        if {$k > $n / 2} { set k [expr {$n - $k}] }
        set label [expr {$h == 1 ? "signal" : "H$h"}]
        lappend marks [list [expr {$k * $fs / $n / 1e6}] [lindex $ys [expr {$k - 1}]] $label]
    }
    plot::data $base.marks.dat [list [lmap m $marks { lindex $m 0 }] [lmap m $marks { lindex $m 1 }] [lmap m $marks { lindex $m 2 }]]
    set title [format "%s behavioural converter: FFT, N = %d, after calibration, fin %.4f MHz, fs %.4g MS/s" \
                   [flow::opt kit] $n [expr {[dict get $b fin] / 1e6}] [expr {$fs / 1e6}]]
    plot::run $png [join [list "set title [plot::quote $title]" "set xlabel 'frequency (MHz)'" \
        "set ylabel 'power (dBFS)'" "set grid" "set key inside bottom center box opaque" "set yrange \[-150:15\]" \
        "plot [plot::quote $base.spec.dat] using 1:2 with lines lw 1 title [plot::quote [format "spectrum: SNDR %.2f dB, SFDR %.2f dB" [dict get $b sndr_cal] [dict get $b sfdr_cal]]], [plot::quote $base.marks.dat] using 1:2 with points pt 7 ps 1.2 title 'signal, harmonics 2-5', [plot::quote $base.marks.dat] using 1:2:3 with labels offset 0,1 notitle"] \n]
}

# DNL and INL against the code, after and before calibration.
proc behds::dnl_plot {png d dir} {
    set xs {}; set da {}; set db {}; set ia {}; set ib {}
    foreach line [split [flow::slurp [file join $dir dnl.tsv]] \n] {
        if {[llength $line] != 5 || [string match #* $line]} continue
        lassign $line c a b x y
        lappend xs $c; lappend da $a; lappend db $b; lappend ia $x; lappend ib $y
    }
    plot::lines $png "[flow::opt kit] behavioural converter: DNL and INL, sine histogram (N = 2^{[expr {int(round(log([dict get $d sine_n]) / log(2)))}]}, with noise)" \
        "code" "error (LSB)" [list \
            [list "DNL before calibration" $xs $db "lw 1 lc rgb '#9ecae1'"] [list "INL before calibration" $xs $ib "lw 1 lc rgb '#fdae6b'"] \
            [list "DNL after calibration" $xs $da "lw 1 lc rgb '#08519c'"] [list "INL after calibration" $xs $ia "lw 2 lc rgb '#d94801'"]] \
        [list "set xrange \[0:4096\]" "set key below horizontal maxrows 2"]
}

flow::main {
    flow::setup $argv {out {} form full}
    if {[flow::opt block] ne "adc"} { error "behds is the ADC's behavioural datasheet: BLOCK=adc" }
    set kit [flow::opt kit]
    set out [expr {[flow::opt out] eq "" ? [file join $flow::top reports] : [file normalize [flow::opt out]]}]
    file mkdir $out
    set b [behds::res beh [behds::form beh]]
    set u [behds::res beh [behds::form under]]
    set s [behds::res beh [behds::form slow]]
    set d [behds::res density [behds::form density]]
    set c [behds::res carry [behds::form carry]]
    set m [behds::mc]
    foreach {r what} [list $b "make beh FORM=[behds::form beh] CAL=1" $u "make beh FORM=[behds::form under] CAL=1" $s "make beh FORM=[behds::form slow] CAL=1"] {
        if {![dict exists $r sndr_cal]} { error "[dict get $r _file] has no figures after calibration: $what" }
    }
    # Results whose inputs changed since (named relative to the build and
    # the project).
    set stale {}
    set bdir [file join [flow::opt build] $kit adc]/
    foreach r [list $b $u $s $d $c $m] {
        set why [flow::stale [dict get $r _file]]
        if {$why ne ""} {
            set why [string map [list $bdir "" $flow::top/ "" " since [dict get $r _file] was made" ""] $why]
            lappend stale "[file dirname [string map [list $bdir ""] [dict get $r _file]]] ($why)"
        }
    }
    set plot::workdir [file join [flow::opt build] $kit adc behds]
    set fftpng [file join $out adc-beh-$kit-fft.png]
    set dnlpng [file join $out adc-beh-$kit-dnl.png]
    behds::fft_plot $fftpng $b [file dirname [dict get $b _file]]
    behds::dnl_plot $dnlpng $d [file dirname [dict get $d _file]]

    set L {}
    lappend L "# Behavioural converter on $kit -- datasheet" ""
    lappend L "Made by `make behds KIT=$kit BLOCK=adc` from the behavioural benches' result files; no figure here is typed by hand. The view: the SAR logic `rtl/sar.v` through d_cosim with an ideal track/hold, B-source DAC and comparator from the hand analysis' parameter file (nominal weights, its kT/C and comparator noise), in ngspice (`benches/adc/beh.cir`), and its bit-true Tcl model (`flow/bittrue.tcl`, the same decisions and codes) where the statistics need many conversions. Calibration: the SAR's own foreground calibration, [dict get {cal::run "run in ngspice (cal::run)" emulate "its algorithm emulated in the bit-true model" ideal "stood in for by the true weights"} [dict get $d cal_method]]; before it, the nominal correction." ""
    if {[llength $stale]} { lappend L "**Stale inputs** (re-run make behviews): [join $stale {; }]" "" }

    lappend L "## The converter's rows" ""
    lappend L "Before: nominal correction (and, in the Monte Carlo, the comparator offset before trim); after: calibrated correction, trimmed offset. The Monte Carlo: [dict get $m runs] mismatch draws (seed [dict get $m seed] + i) of the capacitors and the R-DAC string as the hand analysis measured them." ""
    lappend L "| row | limit | before | after | verdict | MC yield before -> after | bench |" "|---|---|---|---|---|---|---|"
    set rowsrc [list \
        adc_rate    [list [dict get $b rate] [dict get $b rate] {} "beh [behds::form beh]"] \
        adc_missing [list [dict get $d missing_before] [dict get $d missing] missing "density [behds::form density]: sine histogram"] \
        adc_dnl     [list [dict get $d dnl_before] [dict get $d dnl] dnl "density: worst of histogram and search, both signs"] \
        adc_sndr    [list [dict get $b sndr] [dict get $b sndr_cal] sndr "beh [behds::form beh] (N = [dict get $b n]), ngspice"] \
        adc_offset  [list [dict get $d offset_before] [dict get $d offset] offset "density: best-fit line at 0 V"] \
        adc_sndr_under [list [dict get $u sndr_under] [dict get $u sndr_under_cal] {} "beh [behds::form under]: [format %.4f [expr {[dict get $u fin] / 1e6}]] MHz"] \
        adc_sndr_slow  [list [dict get $s sndr_slow] [dict get $s sndr_slow_cal] {} "beh [behds::form slow]: 160 kS/s"]]
    foreach {row v} $rowsrc {
        lassign $v bv av key bench
        set verdict [expr {[spec::get $row -kind] eq "stretch" ? "stretch: [spec::judge $row $av]" : [string toupper [spec::judge $row $av]]}]
        set y [expr {$key eq "" ? "" : "[behds::pct [dict get $m yield_${key}_before]] -> [behds::pct [dict get $m yield_$key]]"}]
        lappend L "| $row | [spec::limit_text $row] | [behds::val $row $bv] | [behds::val $row $av] | $verdict | $y | $bench |"
    }
    lappend L "| all four | | | | | [behds::pct [dict get $m yield_all_before]] -> [behds::pct [dict get $m yield_all]] | |"
    lappend L "" "adc_kickback and adc_power are not in the behavioural view (an ideal track/hold, no supply)." ""

    lappend L "!\[FFT after calibration\](adc-beh-$kit-fft.png)" ""
    lappend L [format "FFT: N = %d, J = %d, fin = %.6f MHz, -0.5 dBFS; SNDR %.2f dB (sine fit %.2f dB), SFDR %.2f dB, ENOB %.3f bits before calibration; %.2f dB, %.2f dB, %.3f bits after (the same conversions, calibrated correction)." \
                   [dict get $b n] [dict get $b j] [expr {[dict get $b fin] / 1e6}] [dict get $b sndr] [dict get $b sndr_fit] \
                   [dict get $b sfdr] [dict get $b enob] [dict get $b sndr_cal] [dict get $b sfdr_cal] [dict get $b enob_cal]] ""

    lappend L "## Code density" ""
    lappend L [format "Sine histogram of the bit-true model with the parameter file's noise: N = %d, amplitude 2 %% over full scale, %.0f hits a code on average, %d at the fewest. Transition levels by search (bit-true, noise off, 1e-5 LSB) beside it: the two agree code for code within %.3f LSB (the histogram's own scatter). The ngspice view on a slow ramp over codes %d..%d (%d steps a code, %d conversions): DNL %+.3f / %+.3f LSB, %d missing, mid-scale transition %+.3f LSB." \
                   [dict get $d sine_n] [dict get $d hits_mean_hist] [dict get $d hits_min_hist] [dict get $d dnl_diff_max] \
                   [dict get $d win_codes_lo] [dict get $d win_codes_hi] [dict get $d win_hits] [dict get $d win_n] \
                   [dict get $d win_dnl_max] [dict get $d win_dnl_min] [dict get $d win_missing] [dict get $d win_offset]] ""
    lappend L "| | DNL max | DNL min | INL max | INL min | missing | offset |" "|---|---|---|---|---|---|---|"
    foreach {label sfx} {"before calibration" _before "after calibration" ""} {
        lappend L [format "| %s | %+.3f | %+.3f | %+.3f | %+.3f | %d | %+.3f |" $label [dict get $d dnl_max$sfx] [dict get $d dnl_min$sfx] \
                       [dict get $d inl_max_hist$sfx] [dict get $d inl_min_hist$sfx] [dict get $d missing$sfx] [dict get $d offset$sfx]]
    }
    lappend L "" "!\[DNL and INL\](adc-beh-$kit-dnl.png)" ""

    lappend L "## Monte Carlo yield" ""
    lappend L [format "%d draws, bit-true, calibration %s; unit capacitor sigma %.3f %%, R-DAC step sigma %.4f LSB; comparator offset sigma %.1f LSB before trim, uniform +-%.1f LSB after. Static linearity without noise (ramp of 16 steps a code and search), SNDR with noise (N = 1024)." \
                   [dict get $m runs] [dict get $m cal] [expr {100 * [dict get $m su]}] [dict get $m rs] [dict get $m sigma] [dict get $m trimmed]] ""
    lappend L "| row | limit | yield before | worst before | yield after | worst after | median after |" "|---|---|---|---|---|---|---|"
    foreach {row key} {adc_dnl dnl adc_missing missing adc_sndr sndr adc_offset offset} {
        lappend L "| $row | [spec::limit_text $row] | [behds::pct [dict get $m yield_${key}_before]] | [behds::val $row [dict get $m ${key}_worst_before]] | [behds::pct [dict get $m yield_$key]] | [behds::val $row [dict get $m ${key}_worst]] | [behds::val $row [dict get $m ${key}_median]] |"
    }
    lappend L [format "| all four | | %s | | %s | | |" [behds::pct [dict get $m yield_all_before]] [behds::pct [dict get $m yield_all]]]
    lappend L "" [format "MSB calibration error over the draws: %+.3f +- %.3f LSB. adc_offset after trim alone (nominal correction): yield %s, worst %+.3f LSB; the rest of the offset after calibration is the calibrated weights' error." \
                      [dict get $m wcal_err_msb_mean] [dict get $m wcal_err_msb_sigma] [behds::pct [dict get $m yield_offset_trim]] [dict get $m offset_trim_worst]] ""

    lappend L "## Major-carry reference" ""
    lappend L [format "Input level (LSB above -VREF, static: noise off) at which the code first reaches each carry of the calibrated bits, bit-true and on the ngspice view (multi-point search on a DC input, 0.0005 LSB). The transistor view is held to these within %.2f LSB; all 511 carries (multiples of 8) are in `%s`. Largest ngspice - bit-true difference %.4f LSB." \
                   [dict get $c hold] "<build>/[file join $kit adc carry [behds::form carry] reference.tcl]" [dict get $c spice_bittrue_max]] ""
    lappend L "| code | bit | before: bit-true | ngspice | after: bit-true | ngspice | raw below -> above |" "|---|---|---|---|---|---|---|"
    set ref [flow::read_results [file join [file dirname [dict get $c _file]] reference.tcl]]
    foreach code [dict get $c spice_codes] {
        set e [dict get $ref carry_$code]
        lappend L "| $code | [dict get $e bit] | [dict get $e level_before] | [dict get $e spice_before] | [dict get $e level] | [dict get $e spice] | [dict get $e raw_below] -> [dict get $e raw_above] |"
    }
    lappend L "" "## Stretch rows" ""
    lappend L [format "Undersampling: fin = fs + J fs/N = %.6f MHz (J = %d, N = %d, the coherent input nearest 6.875 MHz), alias %.4f MHz: SNDR %.2f dB before, %.2f dB after calibration. Low-rate mode: frame 6.25 us (tracking %.3f us, the same %d bit cycles of %.3f ns), fin = %.3f kHz (N = %d): SNDR %.2f dB before, %.2f dB after. Both gate nothing." \
                   [expr {[dict get $u fin] / 1e6}] [dict get $u j] [dict get $u n] [expr {[dict get $u fin_alias] / 1e6}] [dict get $u sndr_under] [dict get $u sndr_under_cal] \
                   [expr {[dict get $s tstrack] * 1e6}] [expr {round((1.0 / [dict get $s fs] - [dict get $s tstrack]) / [dict get $s tbit])}] [expr {[dict get $s tbit] * 1e9}] [expr {[dict get $s fin] / 1e3}] [dict get $s n] [dict get $s sndr_slow] [dict get $s sndr_slow_cal]]
    set md [file join $out adc-beh-$kit.md]
    flow::spit $md [join $L \n]\n
    puts "wrote $md, [file tail $fftpng], [file tail $dnlpng]"
}
