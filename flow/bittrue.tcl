# flow/bittrue.tcl -- a bit-true Tcl model of the behavioural converter
# (benches/adc/beh.cir), for the statistics that need many conversions:
# code-density histograms, transition searches, Monte Carlo.
#
# Same converter, decision for decision: the parameter file read by
# beh::params; the input u in LSB above the range's bottom,
# u = (vdiff + vref) / LSB; the comparator's decision in cycle k is
# u + offset + noise_k - dac_k > 0 (the bench's adc_bridge gives 1 above
# 0 V), with dac_k = the kept C-DAC weights plus this cycle's trial plus
# the R-DAC level that the last rdac_bits cycles index (cycle ncycles-3 the
# index's MSB; level 0 while the C-DAC cycles run, as the bench's B source
# has it), plus dac_shift (in the model: off carries offset - dac_shift,
# and the calibration's self-sample carries dac_shift, as the bench's
# v(dac) does). The raw word is the decisions, cycle 0 first, as rtl/sar.v logs
# them; the code is dsp::code of the raw word with corr_weights. Noise:
# kT/C once a conversion (on the sample), the comparator's once a decision,
# both Gaussian from Tcl's seeded rand() (not ngspice's stream: with noise
# the two views agree in distribution, without it code for code;
# tests/test_density.tcl proves the latter on both kits).
#
# Calibration: bt::calibrate is the one place the flow gets its correction
# weights: cal::run (flow/cal.tcl, the SAR's calibration in ngspice), its
# algorithm emulated here (bt::cal_emulate, for the Monte Carlo), or the
# ideal calibration (the calibrated cycles' true weights) as a reference.
# Pure Tcl apart from beh::params (benches/adc/beh.tcl) and dsp::code.

namespace eval bt {
    variable spare ""
    # Bench facts the model shares with benches/adc/beh.tcl (beh::c).
    variable cal_bits 4
}

# ---- the model ------------------------------------------------------------

# A model dict from a parameter dict (as beh::params returns it).
proc bt::model {p} {
    set nr [beh::c rdac_bits]
    set n [dict get $p ncycles]
    set lsb [beh::lsb $p]
    dict create n $n nr $nr bits [beh::c bits] lsb $lsb vref [dict get $p vref] \
        cw [lrange [dict get $p weights] 0 end-$nr] levels [dict get $p rdac_levels] \
        off [expr {([dict get $p offset] - [dict get $p dac_shift]) / $lsb}] \
        shift [expr {[dict get $p dac_shift] / $lsb}] \
        ktc [expr {[dict get $p ktc_noise] / $lsb}] cmp [expr {[dict get $p cmp_noise] / $lsb}] \
        corr [dict get $p corr_weights]
}

proc bt::seed {s} {
    variable spare ""
    expr {srand(int($s))}
    return
}
# One standard normal draw (Box-Muller, the pair's second kept).
proc bt::gauss {} {
    variable spare
    if {$spare ne ""} { set g $spare; set spare ""; return $g }
    set r [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    set a [expr {6.283185307179586 * rand()}]
    set spare [expr {$r * sin($a)}]
    expr {$r * cos($a)}
}

# The raw words of the inputs us (LSB above the bottom); noise (0/1) adds
# the model's kT/C and comparator noise. A proc compiled for the model
# (weights and levels as constants) does the work.
proc bt::raws {m us {noise 0}} {
    set body [bt::body $m $noise]
    proc ::bt::_conv {us} $body
    ::bt::_conv $us
}
proc bt::raw {m u {noise 0}} { lindex [bt::raws $m [list $u] $noise] 0 }

# The body of the conversion loop for a model: straight-line code, one
# block a cycle. With noise, the normal draws of a conversion (kT/C first,
# then one a decision) are made in pairs (Box-Muller) at its start.
proc bt::body {m noise} {
    set n [dict get $m n]; set nr [dict get $m nr]
    set cw [dict get $m cw]; set lv [dict get $m levels]
    if {[llength $cw] != $n - $nr} { error "model: [llength $cw] C-DAC weights for [expr {$n - $nr}] C-DAC cycles" }
    if {[llength $lv] != (1 << $nr)} { error "model: [llength $lv] R-DAC levels, want [expr {1 << $nr}]" }
    set off [format %.17g [dict get $m off]]
    set ktc [format %.17g [dict get $m ktc]]
    set cmp [format %.17g [dict get $m cmp]]
    set l0 [format %.17g [lindex $lv 0]]
    set noise [expr {$noise && ([dict get $m ktc] != 0 || [dict get $m cmp] != 0)}]
    set b "set out {}\nforeach u \$us {\n"
    if {$noise} {
        for {set i 0} {$i <= $n} {incr i 2} {
            append b "  set r_ \[expr {sqrt(-2.0 * log(1.0 - rand()))}\]; set a_ \[expr {6.283185307179586 * rand()}\]\n"
            append b "  set g$i \[expr {\$r_ * cos(\$a_)}\]; set g[expr {$i + 1}] \[expr {\$r_ * sin(\$a_)}\]\n"
        }
        append b "  set x \[expr {\$u + $off + $ktc * \$g0}\]\n"
    } else {
        append b "  set x \[expr {\$u + $off}\]\n"
    }
    append b "  set acc 0.0\n  set r {}\n"
    set k 0
    foreach w $cw {
        incr k
        set w [format %.17g $w]
        set x [expr {$noise ? "\$x + $cmp * \$g$k" : "\$x"}]
        append b "  if {$x - (\$acc + $w + $l0) > 0} { set acc \[expr {\$acc + $w}\]; append r 1 } else { append r 0 }\n"
    }
    # R-DAC cycles: the index's bits so far in idx, the trial bit set.
    append b "  set idx 0\n"
    for {set j 0} {$j < $nr} {incr j} {
        incr k
        set bit [expr {1 << ($nr - 1 - $j)}]
        set x [expr {$noise ? "\$x + $cmp * \$g$k" : "\$x"}]
        append b "  set t \[expr {\$idx | $bit}\]\n"
        append b "  if {$x - (\$acc + \[lindex {[lmap v $lv { format %.17g $v }]} \$t\]) > 0} { set idx \$t; append r 1 } else { append r 0 }\n"
    }
    append b "  lappend out \$r\n}\nreturn \$out\n"
    return $b
}

# Codes of raw words with correction weights: dsp::code, remembered for
# each distinct word (a ramp repeats words).
proc bt::codes {raws corr bits} {
    set cache [dict create]
    lmap r $raws {
        if {[dict exists $cache $r]} { dict get $cache $r } else {
            set c [dsp::code $r $corr $bits]
            dict set cache $r $c
            set c
        }
    }
}

# ---- stimuli ----------------------------------------------------------------

# A slow ramp: hits inputs a code, from lo to hi (LSB), one conversion a
# step of 1/hits LSB, each at the middle of its step.
proc bt::ramp {lo hi hits} {
    set n [expr {int(round(($hi - $lo) * $hits))}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$lo + ($i + 0.5) / double($hits)}] }
    return $out
}

# A coherent sine of n samples in bin j: centre c and amplitude a in LSB,
# phase ph (rad) at sample 0.
proc bt::sine {n j c a ph} {
    set w [expr {2.0 * acos(-1) * $j / $n}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$c + $a * sin($w * $i + $ph)}] }
    return $out
}

# ---- calibration --------------------------------------------------------------

# The nominal correction weights of a parameter dict: its corr_weights
# as written (the design's binary weights with the redundant one).
proc bt::nominal {p} { dict get $p corr_weights }

# Which calibration bt::calibrate uses by default: cal::run (flow/cal.tcl,
# the SAR's own foreground calibration in ngspice) when that file exists,
# else the ideal stand-in.
proc bt::cal_method {} {
    expr {[file exists [file join $flow::top flow cal.tcl]] ? "cal::run" : "ideal"}
}

# Correction weights after calibration of the parameter dict p (its true
# DAC weights in `weights`); rundir: a folder for the calibration's files.
# method:
#   cal::run  flow/cal.tcl: the SAR logic calibrates in ngspice
#   emulate   bt::cal_emulate: the same algorithm in the bit-true model
#             (for the Monte Carlo; it agrees with cal::run, see the tests),
#             its noise seeded from the parameter file's seed + 7919
#   ideal     the true weights of the calibrated cycles, on the weight
#             registers' grid (2^-frac LSB)
# Returns a dict: corr_weights (13), wcal (the calibrated cycles'), method.
proc bt::calibrate {p rundir {method {}}} {
    variable cal_bits
    if {$method eq ""} { set method [bt::cal_method] }
    switch -- $method {
        ideal {
            set g [expr {double(1 << [bt::frac])}]
            set true [lrange [dict get $p weights] 0 [expr {$cal_bits - 1}]]
            set wcal [lrepeat $cal_bits 0]
            for {set i 0} {$i < $cal_bits} {incr i} {
                lset wcal $i [expr {round([lindex $true $i] * $g) / $g}]
            }
        }
        emulate {
            # Its noise from a stream of its own: the parameter file's seed
            # plus a constant (cal::run's ngspice run takes the seed itself).
            bt::seed [expr {int([dict get $p seed]) + 7919}]
            set wcal [dict get [bt::cal_emulate $p] wcal]
        }
        cal::run {
            if {![namespace exists ::cal]} { uplevel #0 [list source [file join $flow::top flow cal.tcl]] }
            file mkdir $rundir
            set pf [file join $rundir params.tcl]
            bt::write_params $pf $p "parameters handed to cal::run"
            set r [cal::run $pf [file join $rundir cal]]
            set wcal [dict get $r wcal]
        }
        default { error "unknown calibration method '$method' (cal::run, emulate, ideal)" }
    }
    set corr [concat $wcal [lrange [bt::nominal $p] $cal_bits end]]
    if {[llength $corr] != [dict get $p ncycles]} { error "calibration gave [llength $corr] weights, want [dict get $p ncycles]" }
    dict create corr_weights $corr wcal $wcal method $method
}

# The weight registers' fractional bits (rtl/sar.v FRAC) and the
# calibration's parameters: KAVG as cal::run uses it (flow/cal.tcl's
# default), CAL_LOW as rtl/sar.v's.
proc bt::frac {} { return 4 }
proc bt::kavg {} {
    if {![file exists [file join $flow::top flow cal.tcl]]} { return 4 }
    if {![namespace exists ::cal]} { uplevel #0 [list source [file join $flow::top flow cal.tcl]] }
    dict get $::cal::defaults kavg
}
proc bt::cal_low {} { return 7 }
# Extra doublings of the pairs a calibrated cycle gets (cycle 0 first):
# rtl/sar.v measures cycle 3 with 2^(KAVG+2) pairs, cycle 2 with
# 2^(KAVG+1), cycles 1 and 0 with 2^KAVG.
proc bt::cal_extra {} { return {0 0 1 2} }

# The foreground calibration of rtl/sar.v, decision for decision, in the
# bit-true model. For cycle i = 3, 2, 1, 0: 2^kavg pairs of frames; frame
# f = 0 samples the DAC's pattern {cycle i} (plus its level-0 R-DAC
# output and the frame's kT/C draw), forces cycles 0..i to 0 and lets the
# lower cycles convert (the bench adds a constant pedestal,
# cal_pedestal_lsb, to the self-sample); f = 1 samples {cycle i, cycle cal_low} and forces
# cycle i to 1 (2^(kavg + extra_i) pairs, bt::cal_extra). D, the lower cycles' sum with the registers' weights (the
# calibrated cycles below i already measured, the rest nominal) plus half
# an LSB, in 2^-frac LSB: the pair adds D0 - D1 + W_low(nominal); cycle
# i's register gets the sum / 2^(kavg + extra_i) rounded (half up, an
# arithmetic shift), clamped. Noise as the model's (noise 0: none).
# Returns a dict: wreg (integers), wcal (LSB), frames (each calibration
# frame's raw word: forced cycles as forced, then the decisions).
proc bt::cal_emulate {p {noise 1} {kavg {}}} {
    variable cal_bits
    if {$kavg eq ""} { set kavg [bt::kavg] }
    set m [bt::model $p]
    set frac [bt::frac]
    set one [expr {1 << $frac}]
    set n [dict get $m n]; set nr [dict get $m nr]; set nc [expr {$n - $nr}]
    set cw [dict get $m cw]; set lv [dict get $m levels]
    set nom [bt::nominal $p]
    set low [bt::cal_low]
    set ww [expr {12 + $frac}]
    set wreg [lmap w [lrange $nom 0 [expr {$cal_bits - 1}]] { expr {int($w) * $one} }]
    set off [dict get $m off]; set ktc [dict get $m ktc]; set cmp [dict get $m cmp]
    set l0 [lindex $lv 0]
    # The bench's self-sample pedestal (benches/adc/beh.tcl), in LSB.
    set ped [expr {[catch {beh::c cal_pedestal_lsb} v] ? 0.0 : $v}]
    set frames {}
    for {set i [expr {$cal_bits - 1}]} {$i >= 0} {incr i -1} {
        set cacc 0
        set sh [expr {$kavg + [lindex [bt::cal_extra] $i]}]
        for {set rep 0} {$rep < (1 << $sh)} {incr rep} {
            foreach f {0 1} {
                # The sampled pattern, in LSB above the bottom.
                set u [expr {[lindex $cw $i] + ($f ? [lindex $cw $low] : 0.0) + $l0 + $ped + [dict get $m shift]}]
                if {$noise && $ktc != 0} { set u [expr {$u + $ktc * [bt::gauss]}] }
                set x [expr {$u + $off}]
                set acc [expr {$f ? [lindex $cw $i] : 0.0}]
                set d [expr {$one >> 1}]
                set idx 0
                set raw {}
                for {set k 0} {$k < $n} {incr k} {
                    set z [expr {($noise && $cmp != 0) ? $cmp * [bt::gauss] : 0.0}]
                    if {$k <= $i} { append raw [expr {$k == $i ? $f : 0}]; continue }
                    if {$k < $nc} {
                        set dec [expr {$x + $z - ($acc + [lindex $cw $k] + $l0) > 0}]
                        if {$dec} { set acc [expr {$acc + [lindex $cw $k]}] }
                    } else {
                        set t [expr {$idx | (1 << ($n - 1 - $k))}]
                        set dec [expr {$x + $z - ($acc + [lindex $lv $t]) > 0}]
                        if {$dec} { set idx $t }
                    }
                    append raw $dec
                    if {$dec} {
                        incr d [expr {$k < $cal_bits ? [lindex $wreg $k] : int([lindex $nom $k]) * $one}]
                    }
                }
                lappend frames $raw
                set cacc [expr {$f ? $cacc + int([lindex $nom $low]) * $one - $d : $cacc + $d}]
            }
        }
        set wm [expr {($cacc + ((1 << $sh) >> 1)) >> $sh}]
        set wm [expr {$wm < 0 ? 0 : ($wm > (1 << $ww) - 1 ? (1 << $ww) - 1 : $wm)}]
        lset wreg $i $wm
    }
    dict create frames $frames wreg $wreg wcal [lmap r $wreg { expr {$r % $one == 0 ? $r / $one : $r / double($one)} }]
}

# A parameter file from a dict (the keys beh::params wants, in its order).
proc bt::write_params {file p {comment {}}} {
    set lines {}
    if {$comment ne ""} { lappend lines "# $comment" }
    foreach k $beh::keys { lappend lines [list $k [dict get $p $k]] }
    flow::spit $file [join $lines \n]\n
}

# ---- mismatch draws -------------------------------------------------------------

# Unit groups of the C-DAC in cycle order (units of 8 LSB) and the
# R-DAC's unit: {256 128 64 32 16 8 8 4 2 1} and 1.
proc bt::groups {p} {
    set nr [beh::c rdac_bits]
    lmap w [lrange [bt::nominal $p] 0 end-$nr] { expr {$w / 8.0} }
}

# Draw a mismatch sample of the parameter dict p (nominal weights) with
# the current rand() state: each unit group of n units gets a relative
# error N(0, su/sqrt(n)) (its weight's sigma 8 su sqrt(w/8) LSB), the
# R-DAC's unit likewise; the weights are the groups' share of the total
# capacitance (the DAC's gain is set by the total, so a common error is
# no error); the R-DAC string's 8 resistors each N(1, rs), a level the
# tap's share of the string times the R-DAC unit's weight. Returns p with
# weights and rdac_levels drawn (corr_weights stay nominal).
proc bt::draw {p su rs} {
    set nr [beh::c rdac_bits]
    set groups [bt::groups $p]
    set caps {}
    foreach n $groups { lappend caps [expr {$n * (1.0 + $su / sqrt($n) * [bt::gauss])}] }
    set cr [expr {1.0 + $su * [bt::gauss]}]
    set ctot [expr {[tcl::mathop::+ {*}$caps] + $cr}]
    set units [expr {[tcl::mathop::+ {*}$groups] + 1}]
    set scale [expr {8.0 * $units / $ctot}]
    set w [lmap c $caps { expr {$c * $scale} }]
    set wr [expr {$cr * $scale}]
    set nl [expr {1 << $nr}]
    set rs_ {}
    for {set i 0} {$i < $nl} {incr i} { lappend rs_ [expr {1.0 + $rs * [bt::gauss]}] }
    set rtot [tcl::mathop::+ {*}$rs_]
    set levels {}; set acc 0.0
    for {set i 0} {$i < $nl} {incr i} {
        lappend levels [expr {$wr * $acc / $rtot}]
        set acc [expr {$acc + [lindex $rs_ $i]}]
    }
    # The R-DAC cycles' entries of `weights` (unused by the DAC, which takes
    # rdac_levels) carry the levels their bits select alone.
    for {set k 0} {$k < $nr} {incr k} { lappend w [lindex $levels [expr {1 << ($nr - 1 - $k)}]] }
    dict set p weights $w
    dict set p rdac_levels $levels
    return $p
}

# The mismatch of the kit as the hand analysis measured it: unit
# capacitor sigma su (relative; from msb_sigma = 8 su sqrt(256) LSB) and
# the R-DAC unit's relative sigma. hand: the results dict of make hand.
proc bt::kit_mismatch {hand} {
    foreach k {msb_sigma rdac_step_sigma} {
        if {![dict exists $hand $k]} { error "hand analysis results lack $k: run make hand BLOCK=adc" }
    }
    dict create su [expr {[dict get $hand msb_sigma] / (8.0 * sqrt(256.0))}] rs [dict get $hand rdac_step_sigma]
}
