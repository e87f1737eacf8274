# flow/density.tcl -- code density of the behavioural converter (issue 7,
# items 1 and 3): DNL, INL and missing codes before and after calibration,
# the transition levels found by search beside them, and the converter's
# offset.
#   tclsh flow/density.tcl -kit sky130 -block adc [-form full|short]
#                          [-params file]
#                          [-cal cal::run|emulate|ideal] (bt::calibrate's method)
#
# Three measurements, each before calibration (the parameter file's
# corr_weights, nominal) and after (bt::calibrate: cal::run once
# flow/cal.tcl exists, the ideal calibration until then):
#  1. Sine histogram (IEEE 1241 code density), bit-true model with the
#     parameter file's noise: an overdriven coherent sine (amplitude 2 %
#     over full scale, J coprime with N so the phases are evenly spread),
#     N = 2^20 (full: 223 hits a code on average, the overdrive putting
#     13 % of the samples in the end codes; about 160 at mid-scale) or 2^18
#     (short: 56, about 40). Transition levels t[k] = -cos(pi
#     CH[k-1]/N) (CH the cumulative histogram), so the sine's amplitude and
#     offset drop out; DNL from the widths over their mean (codes 1..4094),
#     INL end-point (transitions 1..4095); a missing code has no hit.
#  2. Transition levels found by search, bit-true model without noise: a
#     slow ramp (16 steps a code over the range and 96 LSB beyond each end)
#     brackets the first input at which each code is reached, bisection
#     narrows it to 1e-5 LSB. DNL and INL from those levels the same way.
#     A code whose first level is not above the one before it has zero
#     width here: a fold of the transfer (a heavier MSB, a swapped bit)
#     shows as a wide code and such zeros, which the histogram cannot see
#     (it counts how often a code comes, not in what order).
#  3. The ngspice behavioural view on a slow ramp over a window of codes
#     around mid-scale (full: 2048 +-48 at 8 steps a code; short: +-16),
#     with its noise: the window's DNL and the mid-scale transition, the
#     short form a transistor view's bench can take over.
# Reported figures (after calibration; _before: nominal correction):
#   dnl  the worst of both signs over the histogram's and the search's DNL
#   missing  codes 1..4094 without a hit in the histogram
#   inl  the worst of both signs, histogram (end-point)
#   offset  code offset at zero input in LSB: the code the best-fit line
#        of the searched transition levels gives at 0 V, less 2048
#        (bit-true, noise off); offset_mid_search 2048 - T[2048] (which a
#        step at the mid-scale carry moves), offset_mid_ngspice the same
#        from the ngspice window (with noise)
# Writes build/<kit>/adc/density/<form>/results.tcl and dnl.tsv (code,
# DNL and INL before and after).

# flow/beh.tcl brings lib.tcl and dsp.tcl (and its params_file); sourced
# before flow::setup, which a second lib.tcl would undo.
source [file join [file dirname [info script]] beh.tcl]
source [file join [file dirname [info script]] bittrue.tcl]
source [file join [file dirname [info script]] levels.tcl]

namespace eval dens {
    variable forms {
        full  {sine_log2n 20 window 48 window_hits 8}
        short {sine_log2n 18 window 16 window_hits 8}
    }
    variable over 1.02          ;# sine amplitude over full scale
    variable ramp_hits 16       ;# the search's bracketing ramp
    variable ramp_margin 96     ;# LSB beyond each end of the range
    variable search_tol 1e-5    ;# LSB
    variable chunk 65536
}

# ---- linearity from transition levels ----------------------------------------

# Counts of each code 0 .. 2^bits-1.
proc dens::histogram {codes bits {counts {}}} {
    if {$counts eq ""} { set counts [lrepeat [expr {1 << $bits}] 0] }
    foreach c $codes { lset counts $c [expr {[lindex $counts $c] + 1}] }
    return $counts
}

# Transition levels t[k], k = 1 .. 2^bits-1 (list index k-1), from a
# histogram: kind sine (normalised -cos(pi CH/N)) or ramp (lo + CH/hits,
# in LSB).
proc dens::hist_levels {counts kind {lo 0} {hits 1}} {
    set n [tcl::mathop::+ {*}$counts]
    set pi [expr {acos(-1)}]
    set t {}
    set ch 0
    foreach c [lrange $counts 0 end-1] {
        incr ch $c
        lappend t [expr {$kind eq "sine" ? -cos($pi * $ch / double($n)) : $lo + $ch / double($hits)}]
    }
    return $t
}

# DNL of codes 1 .. 2^bits-2 and end-point INL of transitions 1 ..
# 2^bits-1 from transition levels t (index k-1): widths over their mean.
proc dens::linearity {t} {
    set nt [llength $t]
    set q [expr {([lindex $t end] - [lindex $t 0]) / double($nt - 1)}]
    if {$q <= 0} { error "transition levels do not rise over the range" }
    set dnl {}
    for {set k 0} {$k < $nt - 1} {incr k} {
        lappend dnl [expr {([lindex $t [expr {$k + 1}]] - [lindex $t $k]) / $q - 1.0}]
    }
    set t0 [lindex $t 0]
    set inl {}
    set k 0
    foreach v $t { lappend inl [expr {($v - $t0) / $q - $k}]; incr k }
    dict create dnl $dnl inl $inl q $q
}

# The signed value of the larger magnitude of a list's extremes, and
# both extremes with their codes (first code of a list is code0).
proc dens::extremes {vals code0} {
    set mx -1e99; set mn 1e99; set cx 0; set cn 0
    set c $code0
    foreach v $vals {
        if {$v > $mx} { set mx $v; set cx $c }
        if {$v < $mn} { set mn $v; set cn $c }
        incr c
    }
    dict create max $mx max_code $cx min $mn min_code $cn worst [dens::worst $mx $mn]
}
proc dens::worst {mx mn} { expr {abs($mn) > abs($mx) ? $mn : $mx} }

# Figures of a histogram (codes 1..top-1 inside): dnl/inl extremes,
# missing codes.
proc dens::hist_figures {counts kind {lo 0} {hits 1}} {
    set l [dens::linearity [dens::hist_levels $counts $kind $lo $hits]]
    set missing {}
    for {set c 1} {$c < [llength $counts] - 1} {incr c} { if {[lindex $counts $c] == 0} { lappend missing $c } }
    set d [dens::extremes [dict get $l dnl] 1]
    set i [dens::extremes [dict get $l inl] 1]
    set inside [lrange $counts 1 end-1]
    dict create dnl [dict get $d worst] dnl_max [dict get $d max] dnl_min [dict get $d min] \
        dnl_max_code [dict get $d max_code] dnl_min_code [dict get $d min_code] \
        inl [dict get $i worst] inl_max [dict get $i max] inl_min [dict get $i min] \
        missing [llength $missing] missing_codes [lrange $missing 0 39] \
        hits_min [tcl::mathfunc::min {*}$inside] hits_mean [expr {[tcl::mathop::+ {*}$inside] / double([llength $inside])}] \
        dnl_list [dict get $l dnl] inl_list [dict get $l inl]
}

# ---- transition levels by search (bit-true, noise off) -------------------------

# Levels T[k] (LSB, index k-1) at which code k is first reached, for
# each correction in corrs (a dict name -> weights): one ramp brackets,
# bisection narrows. The decisions do not depend on the correction, so
# the ramp's raw words serve every correction; the bisection is run for
# each. Returns a dict name -> levels.
proc dens::search {m corrs {hits {}} {tol {}}} {
    variable ramp_hits; variable ramp_margin; variable search_tol
    if {$hits eq ""} { set hits $ramp_hits }
    if {$tol eq ""} { set tol $search_tol }
    set bits [dict get $m bits]
    set top [expr {(1 << $bits) - 1}]
    set lo [expr {-double($ramp_margin)}]
    set us [bt::ramp $lo [expr {$top + 1 + $ramp_margin}] $hits]
    set raws [bt::raws $m $us 0]
    set out [dict create]
    dict for {name corr} $corrs {
        set codes [bt::codes $raws $corr $bits]
        # Brackets from the ramp: the first sample reaching each code.
        set blo {}; set bhi {}
        set k 1
        set prev $lo
        foreach u $us c $codes {
            while {$k <= $top && $c >= $k} { lappend blo $prev; lappend bhi $u; incr k }
            set prev $u
            if {$k > $top} break
        }
        # Codes never reached (a gap at the top of the range): their first
        # level is the ramp's end, a zero width.
        while {$k <= $top} { lappend blo [lindex $us end]; lappend bhi [lindex $us end]; incr k }
        # Bisection, all levels together.
        while {1} {
            set width [expr {[lindex $bhi 0] - [lindex $blo 0]}]
            if {$width <= $tol} break
            set mids [lmap a $blo b $bhi { expr {($a + $b) / 2.0} }]
            # (a bracket already closed stays closed: its mid is its end)
            set mc [bt::codes [bt::raws $m $mids 0] $corr $bits]
            set k 1
            set nlo {}; set nhi {}
            foreach a $blo b $bhi mid $mids c $mc {
                if {$c >= $k} { lappend nlo $a; lappend nhi $mid } else { lappend nlo $mid; lappend nhi $b }
                incr k
            }
            set blo $nlo; set bhi $nhi
        }
        dict set out $name [lmap a $blo b $bhi { expr {($a + $b) / 2.0} }]
    }
    return $out
}

# Figures from searched levels: DNL/INL extremes, zero-width codes, and
# the offset: the code the best-fit line of the transition levels (least
# squares of T[k] on k, k = 1 .. 2^bits-1) gives at zero input (mid-scale,
# 2^(bits-1) LSB above the bottom), less the ideal 2^(bits-1); offset_mid
# the mid-scale transition's own, 2^(bits-1) - T[2^(bits-1)], which a
# mid-scale carry's step moves.
proc dens::search_figures {t bits} {
    set l [dens::linearity $t]
    set d [dens::extremes [dict get $l dnl] 1]
    set i [dens::extremes [dict get $l inl] 1]
    set zero 0
    for {set k 0} {$k < [llength $t] - 1} {incr k} {
        if {[lindex $t [expr {$k + 1}]] <= [lindex $t $k]} { incr zero }
    }
    set mid [expr {1 << ($bits - 1)}]
    lassign [dens::line $t] a b
    dict create dnl [dict get $d worst] dnl_max [dict get $d max] dnl_min [dict get $d min] \
        dnl_max_code [dict get $d max_code] dnl_min_code [dict get $d min_code] \
        inl [dict get $i worst] inl_max [dict get $i max] inl_min [dict get $i min] \
        zero_width $zero offset [expr {($mid - $a) / $b - $mid}] offset_mid [expr {$mid - [lindex $t [expr {$mid - 1}]]}] \
        gain $b dnl_list [dict get $l dnl] inl_list [dict get $l inl]
}

# Least-squares line T[k] = a + b k over k = 1 .. n (t's index k-1).
proc dens::line {t} {
    set n [llength $t]
    set sk 0.0; set st 0.0; set skk 0.0; set skt 0.0
    set k 1
    foreach v $t {
        set sk [expr {$sk + $k}]; set st [expr {$st + $v}]
        set skk [expr {$skk + double($k) * $k}]; set skt [expr {$skt + $k * $v}]
        incr k
    }
    set b [expr {($n * $skt - $sk * $st) / ($n * $skk - $sk * $sk)}]
    list [expr {($st - $b * $sk) / $n}] $b
}

# Static linearity of the bit-true model (noise off) for each correction
# in corrs: a slow ramp of hits steps a code over the range and
# ramp_margin LSB beyond each end gives the ramp histogram (codes 1 ..
# top-1: DNL from counts, INL end-point, missing codes), and the search
# its transition levels; dnl is the worst of both methods and both signs.
# Returns a dict name -> figures (dnl dnl_max dnl_min missing inl
# offset offset_mid zero_width, and hist / search: each method's own).
proc dens::static {m corrs {hits {}}} {
    variable ramp_hits; variable ramp_margin
    if {$hits eq ""} { set hits $ramp_hits }
    set bits [dict get $m bits]
    set top [expr {(1 << $bits) - 1}]
    set lo [expr {-double($ramp_margin)}]
    set raws [bt::raws $m [bt::ramp $lo [expr {$top + 1 + $ramp_margin}] $hits] 0]
    set lv [dens::search $m $corrs $hits]
    set out [dict create]
    dict for {name corr} $corrs {
        set h [dens::hist_figures [dens::histogram [bt::codes $raws $corr $bits] $bits] ramp $lo $hits]
        set g [dens::search_figures [dict get $lv $name] $bits]
        set mx [expr {max([dict get $h dnl_max], [dict get $g dnl_max])}]
        set mn [expr {min([dict get $h dnl_min], [dict get $g dnl_min])}]
        dict set out $name [dict create dnl [dens::worst $mx $mn] dnl_max $mx dnl_min $mn \
            missing [dict get $h missing] missing_codes [dict get $h missing_codes] inl [dict get $h inl] \
            offset [dict get $g offset] offset_mid [dict get $g offset_mid] zero_width [dict get $g zero_width] \
            hist $h search $g levels [dict get $lv $name]]
    }
    return $out
}

# ---- the sine histogram (bit-true) ----------------------------------------------

# Histograms (one a correction in corrs) of an overdriven coherent sine
# of 2^log2n samples converted with noise (seeded from the parameter
# file's seed).
proc dens::sine_hist {m p corrs log2n} {
    variable over; variable chunk
    set n [expr {1 << $log2n}]
    set bits [dict get $m bits]
    set mid [expr {1 << ($bits - 1)}]
    lassign [beh::coherent $n [dict get $p fs]] j
    set a [expr {$over * $mid}]
    set w [expr {2.0 * acos(-1) * $j / $n}]
    set ph [expr {[beh::c phase_deg] * acos(-1) / 180}]
    bt::seed [dict get $p seed]
    set hist [dict create]
    dict for {name corr} $corrs { dict set hist $name [lrepeat [expr {1 << $bits}] 0] }
    for {set s 0} {$s < $n} {incr s $chunk} {
        set us {}
        set e [expr {min($n, $s + $chunk)}]
        for {set i $s} {$i < $e} {incr i} { lappend us [expr {$mid + $a * sin($w * $i + $ph)}] }
        set raws [bt::raws $m $us 1]
        dict for {name corr} $corrs {
            dict set hist $name [dens::histogram [bt::codes $raws $corr $bits] $bits [dict get $hist $name]]
        }
    }
    dict create hist $hist n $n j $j amp $a
}

# ---- the ngspice window ----------------------------------------------------------

# A slow ramp over codes mid-half .. mid+half at hits steps a code on the
# ngspice view (with the parameter file's noise): per correction, the
# window's DNL (absolute: widths in LSB - 1, the ramp's step known), its
# missing codes and the mid-scale transition (-> offset).
proc dens::window {p dir half hits corrs tpl} {
    set bits [beh::c bits]
    set mid [expr {1 << ($bits - 1)}]
    set lo [expr {$mid - $half - 2}]
    set us [bt::ramp $lo [expr {$mid + $half + 2}] $hits]
    set r [lv::run $p $us $dir "[flow::opt kit] density window" $tpl]
    set out [dict create secs [dict get $r secs] n [llength $us] lo $lo hits $hits]
    dict for {name corr} $corrs {
        set codes [bt::codes [dict get $r raws] $corr $bits]
        # Counts of the codes inside the window (the two ends each side
        # are partial: the ramp starts and ends in them).
        set cnt [dict create]
        foreach c $codes { dict incr cnt $c }
        set t {}
        set below 0
        foreach c $codes { if {$c < $mid - $half} { incr below } }
        set dnl {}; set miss 0
        for {set c [expr {$mid - $half}]} {$c <= $mid + $half} {incr c} {
            set h [expr {[dict exists $cnt $c] ? [dict get $cnt $c] : 0}]
            if {$h == 0} { incr miss }
            lappend dnl [expr {$h / double($hits) - 1.0}]
        }
        # The mid-scale transition: lo + (conversions below mid) / hits.
        set nb 0
        foreach c $codes { if {$c < $mid} { incr nb } }
        set tmid [expr {$lo + $nb / double($hits)}]
        set d [dens::extremes $dnl [expr {$mid - $half}]]
        dict set out $name [dict create dnl [dict get $d worst] dnl_max [dict get $d max] dnl_min [dict get $d min] \
            missing $miss offset [expr {$mid - $tmid}] codes_lo [expr {$mid - $half}] codes_hi [expr {$mid + $half}]]
    }
    return $out
}

# ---- the bench -----------------------------------------------------------------

# Every figure of the density bench for parameters p: a dict with the
# figures after calibration (plain keys) and before (_before), and lists
# for the plot. opts: log2n, window, window_hits, tpl, rundir, cal,
# ngspice (0 skips the window).
proc dens::measure {p opts} {
    set t0 [clock milliseconds]
    set m [bt::model $p]
    set bits [dict get $m bits]
    set cal [bt::calibrate $p [file join [dict get $opts rundir] cal] [dict get $opts cal]]
    set corrs [dict create before [bt::nominal $p] after [dict get $cal corr_weights]]
    set f [dict create cal_method [dict get $cal method] wcal [dict get $cal wcal] \
               corr_after [dict get $cal corr_weights] corr_before [bt::nominal $p]]
    # 1. Sine histogram.
    set s [dens::sine_hist $m $p $corrs [dict get $opts log2n]]
    dict set f sine_n [dict get $s n]; dict set f sine_j [dict get $s j]; dict set f sine_amp_lsb [dict get $s amp]
    set lists [dict create]
    foreach which {after before} {
        set h [dens::hist_figures [dict get $s hist $which] sine]
        set sfx [expr {$which eq "after" ? "" : "_before"}]
        foreach k {dnl_max dnl_min dnl_max_code dnl_min_code inl inl_max inl_min missing missing_codes hits_min hits_mean} {
            dict set f ${k}_hist$sfx [dict get $h $k]
        }
        dict set f dnl_hist$sfx [dict get $h dnl]
        dict set lists hist_$which $h
    }
    dict set f secs_hist [expr {([clock milliseconds] - $t0) / 1000.0}]
    # 2. Search (noise off).
    set t1 [clock milliseconds]
    set lv [dens::search $m $corrs]
    foreach which {after before} {
        set g [dens::search_figures [dict get $lv $which] $bits]
        set sfx [expr {$which eq "after" ? "" : "_before"}]
        foreach k {dnl dnl_max dnl_min dnl_max_code dnl_min_code inl inl_max inl_min zero_width offset offset_mid gain} {
            dict set f ${k}_search$sfx [dict get $g $k]
        }
        dict set lists search_$which $g
        # Histogram against search, code for code.
        set dmax 0.0; set dcode 0; set c 1
        foreach a [dict get $lists hist_$which dnl_list] b [dict get $g dnl_list] {
            if {abs($a - $b) > $dmax} { set dmax [expr {abs($a - $b)}]; set dcode $c }
            incr c
        }
        dict set f dnl_diff_max$sfx $dmax
        dict set f dnl_diff_code$sfx $dcode
    }
    dict set f secs_search [expr {([clock milliseconds] - $t1) / 1000.0}]
    # The reported figures: DNL the worst of both methods and both signs.
    foreach sfx {{} _before} {
        dict set f dnl_max$sfx [expr {max([dict get $f dnl_max_hist$sfx], [dict get $f dnl_max_search$sfx])}]
        dict set f dnl_min$sfx [expr {min([dict get $f dnl_min_hist$sfx], [dict get $f dnl_min_search$sfx])}]
        dict set f dnl$sfx [dens::worst [dict get $f dnl_max$sfx] [dict get $f dnl_min$sfx]]
        dict set f missing$sfx [dict get $f missing_hist$sfx]
        dict set f inl$sfx [dict get $f inl_hist$sfx]
        dict set f offset$sfx [dict get $f offset_search$sfx]
    }
    # 3. The ngspice window.
    if {[dict get $opts ngspice]} {
        set w [dens::window $p [file join [dict get $opts rundir] window] [dict get $opts window] \
                   [dict get $opts window_hits] $corrs [dict get $opts tpl]]
        foreach k {n lo hits secs} { dict set f win_$k [dict get $w $k] }
        foreach which {after before} {
            set sfx [expr {$which eq "after" ? "" : "_before"}]
            dict for {k v} [dict get $w $which] { dict set f win_${k}$sfx $v }
        }
        dict set f offset_mid_ngspice [dict get $f win_offset]
        dict set f offset_mid_ngspice_before [dict get $f win_offset_before]
    }
    dict set f secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    list $f $lists
}

proc dens::report {f} {
    puts [format "code density, %s, form %s (%s calibration):" [flow::opt kit] [flow::opt form] [dict get $f cal_method]]
    puts [format "  sine histogram, bit-true with noise: N = %d, J = %d, amplitude %.0f LSB (2 %% over full scale); hits a code: mean %.0f, fewest %d" \
              [dict get $f sine_n] [dict get $f sine_j] [dict get $f sine_amp_lsb] [dict get $f hits_mean_hist] [dict get $f hits_min_hist]]
    puts "  search: a ramp of 16 steps a code brackets each code's first level, bisection to 1e-5 LSB, bit-true without noise"
    puts [format "  %-22s %-14s %-28s %s" figure limit "before calibration" "after calibration"]
    foreach {label key row} {
        "DNL (worst sign)" dnl adc_dnl  "  DNL max / min" {dnl_max dnl_min} {}
        "  histogram" {dnl_max_hist dnl_min_hist} {}  "  search" {dnl_max_search dnl_min_search} {}
        "  hist - search, max" dnl_diff_max {}  "missing codes" missing adc_missing
        "INL (end-point)" {inl_max_hist inl_min_hist} {}  "offset (best-fit line)" offset adc_offset
        "offset (T[2048])" offset_mid_search {}  "zero-width (search)" zero_width_search {}
    } {
        set b [join [lmap k $key { format %.3f [dict get $f ${k}_before] }] " / "]
        set a [join [lmap k $key { format %.3f [dict get $f $k] }] " / "]
        set lim [expr {$row ne "" ? [spec::limit_text $row] : ""}]
        set j [expr {$row ne "" ? "[spec::judge $row [dict get $f ${key}_before]] / [spec::judge $row [dict get $f $key]]" : ""}]
        puts [format "  %-22s %-14s %-28s %-22s %s" $label $lim $b $a $j]
    }
    if {[dict exists $f win_n]} {
        puts [format "  ngspice window: codes %d..%d, a slow ramp of %d steps a code (%d conversions, %.1f s): DNL %.3f / %.3f (before %.3f), missing %d (before %d), offset %.3f LSB" \
                  [dict get $f win_codes_lo] [dict get $f win_codes_hi] [dict get $f win_hits] [dict get $f win_n] [dict get $f win_secs] \
                  [dict get $f win_dnl_max] [dict get $f win_dnl_min] [dict get $f win_dnl_before] [dict get $f win_missing] \
                  [dict get $f win_missing_before] [dict get $f win_offset]]
    }
    puts [format "  time: histogram %.1f s, search %.1f s, all %.1f s" [dict get $f secs_hist] [dict get $f secs_search] [dict get $f secs]]
}

# The plot's table: code, DNL after/before (histogram), INL after/before.
proc dens::write_table {file lists} {
    set lines [list "# code dnl_after dnl_before inl_after inl_before (histogram; INL at the transition into the code)"]
    set da [dict get $lists hist_after dnl_list]; set db [dict get $lists hist_before dnl_list]
    set ia [dict get $lists hist_after inl_list]; set ib [dict get $lists hist_before inl_list]
    for {set k 0} {$k < [llength $da]} {incr k} {
        lappend lines [format "%d %.4f %.4f %.4f %.4f" [expr {$k + 1}] [lindex $da $k] [lindex $db $k] [lindex $ia $k] [lindex $ib $k]]
    }
    flow::spit $file [join $lines \n]\n
}

flow::main {
    flow::setup $argv {form full params {} cal {}}
    if {[flow::opt block] ne "adc"} { error "density is the ADC's bench: BLOCK=adc" }
    source [file join $flow::top benches adc beh.tcl]
    set form [flow::opt form]
    if {![dict exists $dens::forms $form]} { error "unknown form '$form' (have: [dict keys $dens::forms])" }
    set fd [dict get $dens::forms $form]
    lassign [behflow::params_file [flow::opt params]] pfile pdesc
    set p [beh::params $pfile]
    if {[dict get $p kit] ne [flow::opt kit]} { error "parameter file $pfile is for kit [dict get $p kit], not [flow::opt kit]" }
    set tpl [file join $flow::top benches adc beh.cir]
    set dir [flow::dir density $form]
    file delete -force {*}[glob -nocomplain -directory $dir *]
    set calf [file join $flow::top flow cal.tcl]
    flow::inputs [list $pfile $tpl [file join $flow::top benches adc beh.tcl] [file join $flow::top flow dsp.tcl] \
                      [file join $flow::top flow bittrue.tcl] [file join $flow::top flow levels.tcl] \
                      [file join $flow::top rtl sar.v] [file join $flow::top rtl sar_tb_log.v] \
                      {*}[expr {[file exists $calf] ? [list $calf] : {}}]]
    lassign [dens::measure $p [dict create log2n [dict get $fd sine_log2n] window [dict get $fd window] \
        window_hits [dict get $fd window_hits] tpl $tpl rundir $dir cal [flow::opt cal] ngspice 1]] f lists
    dict set f form $form
    dict set f params $pfile
    dict set f deck $tpl
    flow::write_results [file join $dir results.tcl] $f
    dens::write_table [file join $dir dnl.tsv] $lists
    puts "  parameters: $pfile ($pdesc)"
    dens::report $f
}
