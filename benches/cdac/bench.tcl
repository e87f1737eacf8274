# benches/cdac/bench.tcl -- the C-DAC's weights: each bit group's
# capacitance to its side's top plate and the top plate's parasitic
# capacitance, on the schematic or an extraction, and what the
# behavioural converter makes of them. Sourced by flow/sim.tcl (make sim,
# postsim: the PVT bench) and flow/mc.tcl (make mc30: the mismatch Monte
# Carlo) after flow::setup.
#
# The measurement: every pin of the two-sided array on a voltage source
# (DC 0); an AC analysis at one frequency with 1 V on one side's top plate
# and 0 on every other pin. The current each bottom-plate source carries is
# j w C of that group to the top plate (every other node at AC ground: a
# coupling to a third net does not enter it); the top plate's own source
# carries j w times everything the top plate sees. Then the other side.
#   C(side, group)  |i(bottom source)| / w
#   C_array(side)   the sum over the side's 11 groups
#   C_top(side)     |i(top source)| / w;  C_par = C_top - C_array: the top
#                   plate's capacitance to everything that is not its own
#                   bottom plates (ground, the shield, dummies, the other side)
# Figures (one side's capacitances over a mean unit of its own: a common
# factor, such as the MIM's corner, drops out):
#   n(group)        the two sides' mean of C(side, group) / (C_array/520),
#                   units: the weight the converter sees (the array's total
#                   sets its full scale)
#   err_<group>     lsb_unit * (C(group) / u_low - the group's units), the
#                   two sides' mean, u_low the mean unit of the uncalibrated
#                   groups (b4 br b3 b2 b1 b0 bx, 40 units): the weight's
#                   error against the ideal binary ratio, LSB, in the
#                   units the calibration measures with (a calibrated bit
#                   against the lower bits: its range is the redundancy's
#                   64 LSB) and in which an uncalibrated bit's error is
#                   DNL; an error common to all groups is a gain, not in it
#   cal_err_max/min the largest and smallest err over the calibrated groups
#   uncal_err_max/min  the same over the others (redundant bit and R-DAC
#                   unit included)
#   top_ratio       C_par / C_array, the worse side (top_ratio_p, _n each)
#   atten           the two sides' mean of C_array / C_top: the factor the
#                   top plate's parasitic scales the DAC's reach by, against
#                   an input sampled on the top plate
#   beh.tcl         the behavioural converter's parameter file of these
#                   weights (bench::write_params); on an extraction, its
#                   code density before and after the SAR's calibration
#                   (flow/density.tcl in a run folder of its own): dnl
#                   dnl_max dnl_min missing inl offset (and _before)

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    source [file join $here conditions.tcl]
}
# The groups and their units: the pattern's table, one source for the
# layout, the schematic's check and the bench.
source [file join $bench::here .. .. layout cdac_pattern.tcl]
proc bench::c {key} { variable conditions; dict get $conditions $key }

# Groups in cycle order (the C-DAC's ten decisions, then the R-DAC's unit).
proc bench::groups {} { dict keys $cdac::groups }
proc bench::units {g} { dict get $cdac::groups $g }
# The pin of a group (b8 -> bp8, br -> bpr) or top plate on a side (p, n).
proc bench::pin {side g} {
    if {$g eq "top"} { return top$side }
    return b$side[string range $g 1 end]
}

# ---- the deck ------------------------------------------------------------------

# Every pin of the DUT on a source: the top plates' carry the AC drive of
# the first analysis (p side), the rest DC 0.
proc bench::circuit {view corner} {
    set dut [flow::dut $view $corner]
    set lines [list "* disar-rc C-DAC weights -- [flow::opt kit] $view $corner" \
        [flow::corner_lines $corner] \
        ".options num_threads=1 rshunt=[c rshunt]" \
        ".temp [flow::corner_value $corner temp]" \
        ".include $dut" [flow::instance Xdut $dut]]
    foreach pin [flow::subckt_pins $dut [flow::opt block]] {
        set ac [expr {$pin eq "topp" ? 1 : 0}]
        lappend lines "V$pin $pin 0 dc 0 ac $ac"
    }
    join $lines \n
}

# Control lines of one measurement: both sides in turn, every source's
# current as "CAP <tag> <side> <pin> <farads>".
proc bench::ac_lines {pins tag} {
    set f [c freq]
    set out {}
    foreach side {p n} {
        if {$side eq "n"} { lappend out "alter @vtopp\[acmag\] = 0" "alter @vtopn\[acmag\] = 1" }
        lappend out "ac lin 1 $f $f"
        foreach pin $pins {
            lappend out "let cx = mag(i(v$pin))/(2*pi*$f)" "echo CAP $tag $side $pin \$&cx"
        }
        lappend out "destroy all"
    }
    lappend out "alter @vtopn\[acmag\] = 0" "alter @vtopp\[acmag\] = 1"
    return $out
}

proc bench::pvt_deck {view corner dir} {
    set pins [flow::subckt_pins [flow::dut $view $corner] [flow::opt block]]
    set deck [file join $dir weights.cir]
    flow::spit $deck "[bench::circuit $view $corner]\n.control\n[join [bench::ac_lines $pins 0] \n]\n.endc\n.end\n"
    return $deck
}

# The capacitances a log printed: dict tag -> side -> pin -> farads. A CAP
# line that does not read is an error, never a value left out.
proc bench::caps {log} {
    set d [dict create]
    foreach line [split $log \n] {
        if {![string match "CAP *" $line]} continue
        if {![regexp {^CAP (\S+) ([pn]) (\S+) (\S+)\s*$} $line -> tag side pin v] || ![string is double -strict $v]} {
            error "cdac bench: a CAP line that does not read: '$line'"
        }
        dict set d $tag $side $pin $v
    }
    return $d
}

# The figures of one measurement (dict side -> pin -> farads), see the head.
proc bench::weights {caps} {
    set f [dict create]
    set nsum [dict create]; set lsum [dict create]
    set unitsum [cdac::units]
    set att 0.0
    foreach side {p n} {
        if {![dict exists $caps $side]} { error "cdac bench: no capacitances of side $side" }
        set carr 0.0
        foreach g [groups] {
            set pin [pin $side $g]
            if {![dict exists $caps $side $pin]} { error "cdac bench: no capacitance of $pin" }
            set cg [dict get $caps $side $pin]
            dict set f c_${side}_$g $cg
            set carr [expr {$carr + $cg}]
        }
        set tp [pin $side top]
        if {![dict exists $caps $side $tp]} { error "cdac bench: no current of the top plate $tp" }
        set ctop [dict get $caps $side $tp]
        dict set f c_${side}_array $carr
        dict set f c_${side}_top $ctop
        dict set f c_${side}_par [expr {$ctop - $carr}]
        dict set f top_ratio_$side [expr {($ctop - $carr) / $carr}]
        set att [expr {$att + $carr / $ctop / 2.0}]
        set clow 0.0; set ulow 0
        foreach g [groups] {
            if {$g ni [c cal_groups]} { set clow [expr {$clow + [dict get $f c_${side}_$g]}]; incr ulow [units $g] }
        }
        foreach g [groups] {
            dict set nsum $g [expr {([dict exists $nsum $g] ? [dict get $nsum $g] : 0.0) + [dict get $f c_${side}_$g] / ($carr / $unitsum) / 2.0}]
            dict set lsum $g [expr {([dict exists $lsum $g] ? [dict get $lsum $g] : 0.0) + [dict get $f c_${side}_$g] / ($clow / $ulow) / 2.0}]
        }
    }
    dict set f atten $att
    dict set f top_ratio [expr {max([dict get $f top_ratio_p], [dict get $f top_ratio_n])}]
    set cal {}; set uncal {}
    foreach g [groups] {
        set n [dict get $nsum $g]
        set e [expr {[c lsb_unit] * ([dict get $lsum $g] - [units $g])}]
        dict set f n_$g $n
        dict set f err_$g $e
        if {$g in [c cal_groups]} { lappend cal $e } else { lappend uncal $e }
    }
    dict set f cal_err_max [tcl::mathfunc::max {*}$cal]
    dict set f cal_err_min [tcl::mathfunc::min {*}$cal]
    dict set f uncal_err_max [tcl::mathfunc::max {*}$uncal]
    dict set f uncal_err_min [tcl::mathfunc::min {*}$uncal]
    return $f
}

# The behavioural converter's parameter file (benches/adc/beh.tcl's
# format) of the measured weights, from the hand analysis' file of the same
# kit (its supply, timing, noise and nominal correction weights):
#   weights      the ten C-DAC decisions: lsb_unit * n(group) * atten, in
#                cycle order; then the R-DAC's three decisions, the R-DAC
#                unit's weight in halves (4, 2, 1 of its eighths)
#   rdac_levels  level i = i * n(bx) * atten (the R-DAC drives its unit from
#                0 to 7 eighths)
#   dac_shift    (1 - atten) * vref: the parasitic scales the DAC's swing
#                about its midpoint (the bottom plates swing about Vcm),
#                while the model's DAC counts up from -vref; the shift puts
#                the scaled swing's midpoint back at 0 V (benches/adc/beh.tcl)
#   corr_weights the hand file's (nominal): the SAR's correction before it
#                calibrates
proc bench::write_params {f base file} {
    set p [beh::params $base]
    set att [dict get $f atten]
    set w {}
    foreach g [lrange [groups] 0 end-1] { lappend w [format %.6f [expr {[c lsb_unit] * [dict get $f n_$g] * $att}]] }
    set ux [expr {[dict get $f n_bx] * $att}]
    foreach k {4 2 1} { lappend w [format %.6f [expr {$ux * $k}]] }
    set levels {}
    for {set i 0} {$i < 8} {incr i} { lappend levels [format %.6f [expr {$i * $ux}]] }
    set shift [expr {(1.0 - $att) * [dict get $p vref] + [dict get $p dac_shift]}]
    set lines [list "# behavioural converter parameters: the C-DAC's measured weights ([flow::opt kit], benches/cdac/bench.tcl)" \
        "# base: $base" \
        "# top plate: C_par/C_array p [format %.5f [dict get $f top_ratio_p]] n [format %.5f [dict get $f top_ratio_n]]; attenuation [format %.6f $att] ([format %.3f [expr {20*log10($att)}]] dB of full scale)"]
    foreach k $beh::keys {
        switch -- $k {
            weights { lappend lines [list weights $w] }
            rdac_levels { lappend lines [list rdac_levels $levels] }
            dac_shift { lappend lines [list dac_shift [format %.9g $shift]] }
            default { lappend lines [list $k [dict get $p $k]] }
        }
    }
    flow::spit $file [join $lines \n]\n
    return $file
}

# The hand analysis' parameter file and results of the kit (make BLOCK=adc hand).
proc bench::hand_file {name} {
    set f [file join [flow::opt build] [flow::opt kit] adc hand $name]
    if {![file exists $f]} { error "cdac bench: no $f (run make KIT=[flow::opt kit] BLOCK=adc hand first)" }
    return $f
}

# Code density of a parameter file: flow/density.tcl in its own run folder
# (the same step as make BLOCK=adc density), the SAR's own calibration.
proc bench::density {pfile dir form} {
    set build [file join $dir conv]
    file delete -force $build
    set log [flow::run $dir density.log tclsh [file join $flow::top flow density.tcl] -kit [flow::opt kit] \
                 -block adc -build $build -form $form -params $pfile]
    set r [flow::read_results [file join $build [flow::opt kit] adc density $form results.tcl]]
    if {![dict exists $r dnl]} { error "cdac bench: the code density of $pfile gave no result (see [file join $dir density.log])" }
    return $r
}

proc bench::pvt_figures {dir corner} {
    set log [file join $dir weights.log]
    if {![file exists $log]} { error "cdac bench: no log $log" }
    set caps [bench::caps [flow::slurp $log]]
    if {![dict exists $caps 0]} { error "cdac bench: $log printed no capacitance" }
    set f [bench::weights [dict get $caps 0]]
    if {![info exists ::beh::keys]} { uplevel #0 [list source [file join $flow::top benches adc beh.tcl]] }
    set base [hand_file beh.tcl]
    set pfile [bench::write_params $f $base [file join $dir beh.tcl]]
    dict set f params $pfile
    dict set f params_base $base
    set form [flow::opt form]
    dict set f form $form
    # The converter's linearity on these weights: the extraction's (the
    # schematic's weights are the ideal ratios, its figures the ideal file's).
    if {[flow::opt view] eq "pex"} {
        set r [bench::density $pfile $dir $form]
        foreach k {dnl dnl_max dnl_min missing inl offset cal_method wcal} {
            foreach sfx {{} _before} {
                if {[dict exists $r $k$sfx]} { dict set f $k$sfx [dict get $r $k$sfx] }
            }
        }
    }
    return $f
}

# ---- the mismatch Monte Carlo ----------------------------------------------------

# The circuit (no .control) and the control file of one worker: samples
# first .. last-1, each with seed mc_seed + s and the kit's redraw.
proc bench::mc_deck {view corner dir first last mode} {
    set cir [file join $dir weights_mc.cir]
    flow::spit $cir "[bench::circuit $view $corner]\n.end\n"
    set pins [flow::subckt_pins [flow::dut $view $corner] [flow::opt block]]
    set body [lmap l [bench::ac_lines $pins "\$&s"] { string cat "  " $l }]
    set ctl [file join $dir weights_mc.ctl]
    flow::spit $ctl [join [list "cdac weights Monte Carlo -- [flow::opt kit] $view $corner samples $first..[expr {$last-1}]" \
        ".control" "source $cir" "let s = $first" "while s < $last" \
        "  let seed = [c mc_seed] + s" "  setseed \$&seed" "  [kit::get mc_redraw]" {*}$body \
        "  let s = s + 1" "end" "quit" ".endc"] \n]\n
    return $ctl
}
# Per sample: the weights' figures (bench::weights).
proc bench::mc_weights {log} {
    set out [dict create]
    dict for {tag caps} [bench::caps $log] {
        if {![string is integer -strict $tag]} { error "cdac bench: a sample tag '$tag' that is no count" }
        dict set out $tag [bench::weights $caps]
    }
    return $out
}
# The figure mc.tcl takes the mean and sigma of: the DNL at the first
# uncalibrated bit's transition, b4 (16 units) against everything below it
# (b3 b2 b1 b0 bx, 16 units), LSB, both sides' mean: what the hand analysis
# sized the unit capacitor by (hand/adc.tcl dnl_sigma).
proc bench::dnl4 {w} {
    set rest 0.0
    foreach g {b3 b2 b1 b0 bx} { set rest [expr {$rest + [dict get $w n_$g]}] }
    expr {[c lsb_unit] * ([dict get $w n_b4] - $rest)}
}
proc bench::mc_samples {log mode} {
    dict map {s w} [bench::mc_weights $log] { bench::dnl4 $w }
}
proc bench::mc_figure {} { return dnl4 }
proc bench::mc_saturated {values} { return 0 }

# Every group's sigma beside the hand analysis' (make BLOCK=adc hand: the
# unit's relative sigma unit_su, from the kit's MIM mismatch measured on
# 4 and 16 um squares; a group of n units sigma lsb_unit * su * sqrt(n)
# LSB against a fixed unit):
#   sig_<side>_<group>  the sigma over the samples of lsb_unit * (C / Cu0 -
#                    units), Cu0 the samples' mean of C_array / 520 (one
#                    fixed unit: the group's own spread, as the hand
#                    analysis counts it), LSB
#   hand_<group>     the hand analysis' sigma of that group, LSB
#   hand_ratio       sqrt of the mean over both sides' groups of
#                    (sig / hand)^2: the measured unit sigma over su
#   msb_sigma        the sigma of err_b8 (the normalised MSB weight), LSB
#   sig_w_<group>    the sigma of the weight the converter uses (n(group)
#                    * lsb_unit), LSB
proc bench::mc_extra {logs mode runs} {
    set all [dict create]
    foreach log $logs { set all [dict merge $all [bench::mc_weights $log]] }
    if {[dict size $all] != $runs} { return [dict create hand_ratio fail msb_sigma fail] }
    set hr [flow::read_results [hand_file results.tcl]]
    if {![dict exists $hr unit_su] || ![string is double -strict [dict get $hr unit_su]]} { error "cdac bench: the hand analysis' results hold no unit_su" }
    set su [dict get $hr unit_su]
    set cu0 0.0
    dict for {s w} $all { set cu0 [expr {$cu0 + ([dict get $w c_p_array] + [dict get $w c_n_array]) / 2.0 / [cdac::units] / $runs}] }
    set out [dict create hand_su $su cu0 $cu0]
    set q 0.0; set nq 0
    foreach g [groups] {
        set hand [expr {[c lsb_unit] * $su * sqrt([units $g])}]
        dict set out hand_$g $hand
        foreach side {p n} {
            set v [lmap {s w} $all { expr {[c lsb_unit] * ([dict get $w c_${side}_$g] / $cu0 - [units $g])} }]
            set sg [lindex [mc::stats $v] 1]
            dict set out sig_${side}_$g $sg
            set q [expr {$q + ($sg / $hand)**2}]; incr nq
        }
        dict set out sig_w_$g [lindex [mc::stats [lmap {s w} $all { expr {[c lsb_unit] * [dict get $w n_$g]} }]] 1]
    }
    dict set out hand_ratio [expr {sqrt($q / $nq)}]
    dict set out msb_sigma [lindex [mc::stats [lmap {s w} $all { dict get $w err_b8 }]] 1]
    return $out
}
