# benches/comparator/bench.tcl -- how each comparator figure is measured:
# which deck, which fields, and how the figures follow from what ngspice
# printed. Sourced by flow/sim.tcl and flow/mc.tcl after flow::setup.
#
# One PVT job a corner (benches/comparator/driver.tcl runs ngspice in pipe
# mode): decide.cir (decision time, sense, gain at the decision, power, and
# the kickback on inputs driven through the C-DAC's capacitance),
# recovery.cir (overdrive recovery), noise.cir (.noise), then the trim
# sweep (every code's trip point, trip.cir). The Monte Carlo (mode ramp, gating): per sample the
# offset by a staircase and the foreground trim search; mode bisect: the
# offset by bisection (the cross-check). Input levels and offsets in LSB.
# The transient decks take the kit's solver option (kit::transient_solver:
# KLU, 2 to 4 times faster on the R+C extraction with the same figures;
# the inputs stay plain voltage sources, under which it does not stall).
# ngspice 45 has no .noise under KLU: noise.cir keeps the default solver.

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    source [file join $here conditions.tcl]
    # The parts of the PVT deck, in order (a test may run fewer).
    variable parts {decide recovery noise trim}
}
# A condition; one given per kit ({sky130 v sg13g2 v}) is the loaded kit's.
proc bench::c {key} {
    variable conditions
    set v [dict get $conditions $key]
    if {[llength $v] > 1 && [dict exists $v $kit::name]} { set v [dict get $v $kit::name] }
    if {[llength $v] > 1 && [lsearch -exact {sky130 sg13g2} [lindex $v 0]] >= 0} {
        error "bench condition $key has no value for kit $kit::name"
    }
    return $v
}
proc bench::template {name} { flow::slurp [file join $bench::here $name] }
proc bench::form {} { expr {[dict exists $flow::opt form] ? [flow::opt form] : "full"} }

# The trim pins' levels {trim0 .. trim4} (0 or 1) of a trim code: the
# offset-binary word code + trim_mid (conditions.tcl). The driver maps
# codes the same way, from the same trim_mid.
proc bench::trim_bits {code} {
    set w [expr {$code + [c trim_mid]}]
    if {$w < 0 || $w > 31} { error "trim code $code outside the 5-bit word" }
    lmap k {0 1 2 3 4} { expr {($w >> $k) & 1} }
}

# An internal net of the comparator as the bench's instance Xdut sees it.
proc bench::node {net} { return xdut.$net }

proc bench::num {v} { format %.6g $v }

# Fields every deck shares.
proc bench::common {view corner} {
    set vdd [flow::corner_value $corner vdd]
    set dut [flow::dut $view $corner]
    set trims {}
    foreach k {0 1 2 3 4} b [trim_bits 0] { lappend trims "Vt$k trim$k 0 dc [expr {$b ? $vdd : 0}]" }
    dict create TITLE "$view $corner" MODELS [flow::corner_lines $corner] DUT $dut \
        INST [flow::instance Xdut $dut] TEMP [flow::corner_value $corner temp] \
        VDD $vdd VDDV $vdd VCM [c vcm] IBIAS [c ibias] CLOAD [c cload] TRF [c trf] \
        TSTEP [c tstep] TMAX [c tmax] TMAXL [c tmax_long] TRIMS [join $trims \n] VH [num [expr {$vdd/2}]] \
        VIDV [num [expr {[c vid]*[c lsb]}]] TCLK [c tclk] SOLVER [kit::get transient_solver]
}

# ---- decide: decision time, sense, gain at the decision, power ----
# Rising edges at T/2 + kT, falling edges at T + kT (period k).
proc bench::decide_fields {view corner dir} {
    set T [c tclk]; set trf [c trf]
    set f [common $view $corner]
    foreach {k v} [list TSTOP [expr {6.6*$T}] TD2 [expr {2.5*$T}] TD4 [expr {4.5*$T}] \
        E2 [expr {3*$T-50e-12}] H2 [expr {3.5*$T-50e-12}] E4 [expr {5*$T-50e-12}] H4 [expr {5.5*$T-50e-12}] \
        C3A [expr {3.5*$T}] C3B [expr {4.5*$T}] C5A [expr {5.5*$T}] C5B [expr {6.5*$T}] \
        F3 [expr {4*$T+$trf/2}] F5 [expr {6*$T+$trf/2}] \
        Q3A [expr {3.2*$T}] Q3B [expr {3.45*$T}] Q5A [expr {5.2*$T}] Q5B [expr {5.45*$T}]] {
        dict set f $k [num $v]
    }
    dict set f O3P [node o3p]; dict set f O3N [node o3n]; dict set f LCLK [node lclk]
    dict set f WAVE wave.txt
    dict set f CSRC [c csrc]; dict set f RSRC [c rsrc]
    dict set f CSRCPF [format %.2f [expr {[c csrc]*1e12}]]
    dict set f KICKMEAS [kick_meas $T]
    return $f
}

# The decide bench's waveform (wrdata): rows of time clk dout doutb i(vdd)
# i(vclk) lclk inp inn sp sn.
proc bench::wave {dir} {
    set f [file join $dir wave.txt]
    if {![file exists $f]} { return {} }
    set rows {}
    set ch [open $f]
    gets $ch
    while {[gets $ch line] >= 0} { if {[llength $line] == 11} { lappend rows $line } }
    close $ch
    return $rows
}

# ---- recovery ----
proc bench::recovery_fields {view corner dir} {
    set T [c tclk]
    set f [common $view $corner]
    dict set f TLAND [num [expr {[c setup] + [c trf]}]]
    dict set f SETUPPS [format %g [expr {[c setup]*1e12}]]
    dict set f TSTOP [num [expr {4.1*$T}]]
    foreach k {0 1 2 3} { dict set f E$k [num [expr {($k+1)*$T - 50e-12}]] }
    return $f
}

# Kickback windows: from each rising edge (k + 1/2) T to the next input
# change (k + 5/4) T, k = 2..5; the error against its value at the
# window's start.
proc bench::kick_meas {T} {
    set m {}
    foreach k {2 3 4 5} {
        set a [num [expr {($k+0.5)*$T - 20e-12}]]; set b [num [expr {($k+1.25)*$T - 20e-12}]]
        lappend m "meas tran e0_$k find e at=$a" "let ed = abs(e - e0_$k)" "meas tran kick_$k max ed from=$a to=$b"
        lappend m "meas tran c0_$k find ecm at=$a" "let cd = abs(ecm - c0_$k)" "meas tran kcm_$k max cd from=$a to=$b"
    }
    join $m \n
}

# ---- noise ----
proc bench::noise_fields {view corner dir} {
    set vdd [flow::corner_value $corner vdd]
    set f [common $view $corner]
    set ns {}
    lappend ns "v([node lp])=$vdd" "v([node ln])=0"
    dict set f NODESET [join $ns " "]
    dict set f O3P [node o3p]; dict set f O3N [node o3n]
    dict set f FMIN [c fmin]; dict set f FBAND [c fband]
    dict set f SPECTRUM noise.txt
    return $f
}

# ---- trip-point circuit (trim sweep, Monte Carlo) ----
# One rising edge at t0 (single decisions) or a clock of period tper (the
# ramp); a decision is read 0.1 ns before its evaluation ends.
proc bench::trip_fields {view corner dir {ramp 0}} {
    set f [common $view $corner]
    set t0 200e-12
    set tper [expr {$ramp ? [c ramp_tclk] : [c tclk]}]
    set thigh [expr {$tper/2 - [c trf]}]
    dict set f T0 [num $t0]; dict set f TPER [num $tper]; dict set f THIGH [num $thigh]
    dict set f TREADB 1e-10
    set d [dict create vcm [c vcm] tstop [num [expr {$t0 + $tper/2}]] tread [num [expr {$t0 + $tper/2 - 100e-12}]]]
    if {$ramp} {
        # Level k over +-span, applied from the middle of the reset before
        # rising edge k; decision k read at the end of its evaluation.
        set n [c ramp_steps]; set span [c ramp_span]; set lsb [c lsb]
        set pwl {}; set levels {}; set reads {}
        for {set k 0} {$k < $n} {incr k} {
            set lev [expr {-$span + ($k + 0.5)*2.0*$span/$n}]
            lappend levels [num $lev]
            set v [num [expr {$lev*$lsb}]]
            if {$k == 0} {
                lappend pwl 0 $v
            } else {
                set tc [expr {$t0 + $k*$tper - ($tper/2)/2}]
                lappend pwl [num $tc] [lindex $pwl end] [num [expr {$tc + [c trf]}]] $v
            }
            lappend reads [num [expr {$t0 + $k*$tper + $tper/2 - 100e-12}]]
        }
        set d [dict merge $d [dict create ramp_pwl $pwl ramp_levels $levels ramp_reads $reads \
                                 ramp_tstop [num [expr {$t0 + $n*$tper}]]]]
    }
    list $f $d
}

# The numbers every driver run uses.
proc bench::driver_dict {corner} {
    dict create vdd [flow::corner_value $corner vdd] lsb [c lsb] tstep [c tstep] tmax [c tmax] \
        trip_span [c trip_span] trip_steps [c trip_steps] trim_window [c trim_window] \
        trim_steps [c trim_steps] codes [dict get [c trim_codes] [form]] search_codes [dict get [c trim_codes] full] \
        trim_mid [c trim_mid] \
        search_window [c search_window] search_steps [c search_steps] \
        bisect_span [c bisect_span] bisect_steps [c bisect_steps] ramp_span [c ramp_span] \
        seed [c mc_seed] redraw [kit::get mc_redraw] reach_steps [c reach_steps]
}

# Writes every circuit of the PVT job and its deck; returns the deck.
proc bench::pvt_deck {view corner dir} {
    variable parts
    set files [dict create]
    foreach p $parts {
        if {$p eq "trim"} continue
        set fields [${p}_fields $view $corner $dir]
        set cir [file join $dir $p.cir]
        flow::spit $cir [flow::render [template $p.cir] $fields]
        dict set files $p $cir
    }
    lassign [trip_fields $view $corner $dir] fields d
    set cir [file join $dir trip.cir]
    flow::spit $cir [flow::render [template trip.cir] $fields]
    set deck [dict merge [driver_dict $corner] $d [dict create mode pvt parts $parts files $files circuit $cir]]
    set f [file join $dir pvt.tcl]
    flow::spit $f $deck
    return $f
}

# The job: the driver under tclsh in the deck's folder, with the kit's
# spiceinit beside it and its environment (flow::ngspice_job's).
proc bench::job {deck} {
    set ng [flow::ngspice_job $deck 0]
    set dir [lindex $ng 0]
    set env {}
    if {[lindex $ng 2] eq "env"} {
        foreach a [lrange $ng 3 end] { if {[string match *=* $a]} { lappend env $a } else break }
    }
    set log [file rootname [file tail $deck]].log
    list $dir $log env {*}$env tclsh [file join $bench::here driver.tcl] [file tail $deck]
}

# ---- figures of a PVT job ----
proc bench::isnum {v} { string is double -strict $v }
proc bench::get {m k} { expr {[dict exists $m $k] ? [dict get $m $k] : "fail"} }
proc bench::sum {a b} { expr {[isnum $a] && [isnum $b] ? $a+$b : "fail"} }
proc bench::scaled {v k} { expr {[isnum $v] ? $v*$k : "fail"} }
proc bench::delta {a b} { expr {[isnum $a] && [isnum $b] ? $b-$a : "fail"} }
# max or min of values; "fail" if any is missing (or not > 0 when asked).
proc bench::worst {how values {positive 0}} {
    foreach v $values {
        if {![isnum $v]} { return fail }
        if {$positive eq "positive" && $v <= 0} { return fail }
    }
    tcl::mathfunc::$how {*}$values
}

# Trip points of the sweep (LSB), code -> trip.
proc bench::trims {log} {
    set t [dict create]
    foreach {- c v} [regexp -all -inline -line {^TRIM\s+(-?\d+)\s+(\S+)} $log] { dict set t $c $v }
    return $t
}
# Steps of the sweep over codes lo..hi in units of the nominal step: min,
# max, and the smaller of the ranges either side of code 0 (LSB). Codes
# missing give "fail".
proc bench::trim_figures {t codes} {
    lassign $codes lo hi
    set steps {}
    for {set c $lo} {$c < $hi} {incr c} {
        if {![dict exists $t $c] || ![dict exists $t [expr {$c+1}]]} { return [dict create trim_step_min fail trim_step_max fail trim_reach fail] }
        lappend steps [expr {([dict get $t [expr {$c+1}]] - [dict get $t $c]) / [c nominal_step]}]
    }
    set down [expr {[dict get $t 0] - [dict get $t $lo]}]
    set up [expr {[dict get $t $hi] - [dict get $t 0]}]
    dict create trim_step_min [tcl::mathfunc::min {*}$steps] trim_step_max [tcl::mathfunc::max {*}$steps] \
        trim_reach [expr {min($down, $up)}] trim_codes $codes trim_trip0 [dict get $t 0] trim_steps $steps
}

proc bench::pvt_figures {dir corner} {
    variable parts
    set log [flow::slurp [file join $dir pvt.log]]
    set m [flow::meas_values $log]
    set vdd [flow::corner_value $corner vdd]
    set lsb [c lsb]; set T [c tclk]
    set f [dict create form [form]]
    if {![regexp {(?n)^DRIVER-DONE$} $log]} { dict set f driver fail }
    # The code-0 trip point the decide and recovery inputs were centred on.
    if {[regexp -line {^VOS\s+(\S+)} $log -> v]} { dict set f vos $v }
    if {"decide" in $parts} {
        set tp [worst max [list [get $m tdp_r] [get $m tdp_f]] positive]
        set tn [worst max [list [get $m tdn_f] [get $m tdn_r]] positive]
        dict set f tdec_p $tp; dict set f tdec_n $tn
        dict set f tdec [worst max [list $tp $tn] positive]
        dict set f sense [worst min [list [scaled [get $m vd_p] [expr {1.0/$vdd}]] [scaled [get $m vd_ph] [expr {1.0/$vdd}]] \
                                          [scaled [get $m vd_n] [expr {-1.0/$vdd}]] [scaled [get $m vd_nh] [expr {-1.0/$vdd}]]]]
        # Gain at the decision: the change of o3p-o3n between the two
        # polarities over the change of the input at the pins (after the
        # C-DAC capacitance's division), each read when the latch clock
        # crosses 50 %. A difference, so the offsets (the preamplifier's,
        # and the trip point the inputs are centred on) drop out of it.
        set dg [delta [get $m g3_n] [get $m g3_p]]; set dv [delta [get $m vi_n] [get $m vi_p]]
        dict set f gain_dec [expr {[isnum $dg] && [isnum $dv] && $dv != 0 && $dg/$dv > 0 ? $dg/$dv : "fail"}]
        # Power: static all the time plus 13 decisions' dynamic energy
        # (a period's supply and clock energy less its static share) at fs.
        foreach s {p n} {
            set pst [get $m pstat_$s]
            set e [sum [get $m esup_$s] [get $m eclk_$s]]
            set edyn [expr {[isnum $pst] && [isnum $e] ? $e - $pst*$T : "fail"}]
            dict set f pstatic_$s $pst; dict set f edyn_$s $edyn
            dict set f power_$s [expr {[isnum $edyn] ? $pst + [c decisions]*[c fs]*$edyn : "fail"}]
            dict set f energy_$s $e
        }
        dict set f power [worst max [list [dict get $f power_p] [dict get $f power_n]] positive]
        dict set f pstatic [worst max [list [dict get $f pstatic_p] [dict get $f pstatic_n]] positive]
        dict set f energy_clk [worst max [list [get $m eclk_p] [get $m eclk_n]]]
    }
    if {"recovery" in $parts} {
        dict set f recovery [worst min [list [scaled [get $m rec_n] [expr {-1.0/$vdd}]] [scaled [get $m rec_p] [expr {1.0/$vdd}]]]]
        dict set f recovery_fs [worst min [list [scaled [get $m rec_fs_p] [expr {1.0/$vdd}]] [scaled [get $m rec_fs_n] [expr {-1.0/$vdd}]]]]
    }
    if {"decide" in $parts} {
        dict set f kick [scaled [worst max [lmap k {2 3 4 5} { get $m kick_$k }]] [expr {1.0/$lsb}]]
        dict set f kick_cm [scaled [worst max [lmap k {2 3 4 5} { get $m kcm_$k }]] [expr {1.0/$lsb}]]
    }
    if {"noise" in $parts} {
        set a0 [get $m a0]; set f3 [get $m f3]
        set on fail
        regexp -line {^NOISE\s+(\S+)\s+(\S+)} $log -> on
        dict set f a0 $a0; dict set f f3 $f3
        set pre [expr {[isnum $on] && [isnum $a0] && $a0 > 0 ? $on/$a0 : "fail"}]
        dict set f noise_pre [scaled $pre [expr {1.0/$lsb}]]
        # The latch's share over the gain at the decision (measured by the
        # decide part; the small-signal gain without it).
        set g [expr {[dict exists $f gain_dec] ? [dict get $f gain_dec] : $a0}]
        dict set f noise_latch [expr {[isnum $g] ? [c latch_noise]/$g/$lsb : "fail"}]
        dict set f noise [expr {[isnum $pre] && [isnum $g] ? sqrt($pre**2 + ([c latch_noise]/$g)**2)/$lsb : "fail"}]
    }
    if {"trim" in $parts} {
        set f [dict merge $f [trim_figures [trims $log] [dict get [c trim_codes] [form]]]]
    }
    return $f
}

# ---- Monte Carlo ----
proc bench::mc_deck {view corner dir first last mode} {
    lassign [trip_fields $view $corner $dir [expr {$mode eq "ramp"}]] fields d
    set cir [file join $dir trip.cir]
    flow::spit $cir [flow::render [template trip.cir] $fields]
    # The Monte Carlo runs at the typical corner, where the decision is
    # made well inside the ramp clock's shorter evaluation.
    set deck [dict merge [driver_dict $corner] $d [dict create mode $mode circuit $cir first $first last $last]]
    if {$mode eq "ramp"} {
        # Single decisions (the trim search) on the ramp's clock too.
        dict set deck tstop [dict get $d tstop]
        dict set deck tread [dict get $d tread]
    }
    set f [file join $dir mc.tcl]
    flow::spit $f $deck
    return $f
}
proc bench::mc_samples {log mode} {
    set out [dict create]
    foreach {- s x} [regexp -all -inline -line {^SAMPLE\s+(\d+)\s+(\S+)} $log] { dict set out $s $x }
    return $out
}
proc bench::mc_figure {} { return offset }
# Samples pinned at the end of the span: the offset lies beyond it.
proc bench::mc_saturated {values} {
    set span [c ramp_span]
    llength [lmap v $values { if {abs($v) >= $span - 1e-9} { set v } else continue }]
}
# From the ramp runs: the residual after the trim search (the sample's
# residual of largest magnitude, signed), the codes chosen, and the trim's
# cover: how far the codes move sample 0's trip point down (t0 - t(lo))
# and up (t(hi) - t0), less the offsets' mean on the side it pushes
# against, over three sigma: the trim must reach mean +- 3 sigma, the
# systematic offset included.
proc bench::mc_extra {logs mode runs} {
    if {$mode ne "ramp"} { return {} }
    set res {}; set codes {}; set offs {}; set reach fail
    foreach log $logs {
        foreach {- s x c r} [regexp -all -inline -line {^SAMPLE\s+(\d+)\s+(\S+)\s+(-?\d+)\s+(\S+)} $log] {
            dict set res $s $r; dict set codes $s $c; lappend offs $x
        }
        if {[regexp -line {^REACH\s+0\s+(\S+)\s+(\S+)\s+(\S+)} $log -> tl t0 th]} {
            set down [expr {$t0 - $tl}]; set up [expr {$th - $t0}]
            set reach [expr {min($down, $up)}]
        }
    }
    if {[dict size $res] != $runs} { return [dict create offset_trimmed fail trim_cover fail] }
    set worst 0.0
    dict for {s r} $res { if {abs($r) > abs($worst)} { set worst $r } }
    set n [llength $offs]
    set m [expr {[tcl::mathop::+ {*}$offs]/double($n)}]
    set ss 0.0; foreach v $offs { set ss [expr {$ss + ($v-$m)**2}] }
    set sigma [expr {$n > 1 ? sqrt($ss/($n-1)) : 0.0}]
    set codelist [lmap s [lsort -integer [dict keys $codes]] { dict get $codes $s }]
    set reslist [lmap s [lsort -integer [dict keys $res]] { dict get $res $s }]
    set cover fail
    if {[isnum $reach] && $sigma > 0} {
        set cover [expr {min($down - $m, $up + $m)/(3*$sigma)}]
    }
    dict create offset_trimmed $worst trim_codes_used $codelist trim_residuals $reslist trim_reach_mc $reach \
        trim_cover $cover
}
