# benches/latch/bench.tcl -- how each latch figure is measured: which deck,
# which fields, and how the figures follow from what ngspice printed.
# Sourced by flow/sim.tcl and flow/mc.tcl after flow::setup.

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    source [file join $here conditions.tcl]
}
# A condition; one given per kit ({sky130 v sg13g2 v}) is the loaded kit's.
proc bench::c {key} {
    variable conditions
    set v [dict get $conditions $key]
    if {[llength $v] > 1} {
        if {![dict exists $v $kit::name]} { error "bench condition $key has no value for kit $kit::name" }
        set v [dict get $v $kit::name]
    }
    return $v
}
proc bench::template {name} { flow::slurp [file join $bench::here $name] }

# ---- decide: decision time, sense, reset time and energy at a PVT corner ----

# Fields of the decide deck; times follow from the clock period T: rising
# edges at T/2 + kT, falling edges at T + kT (period k). Decisions are read
# in periods 2 (+) and 4 (-), energies over the whole periods 3 and 5 (the
# clock driver's share while it holds clk high: rising edge to the middle
# of the falling one).
proc bench::decide_fields {view corner} {
    set T [c tclk]
    set vdd [flow::corner_value $corner vdd]
    set dut [flow::dut $view $corner]
    dict create TITLE "$view $corner" MODELS [flow::corner_lines $corner] DUT $dut \
        INST [flow::instance Xdut $dut] TEMP [flow::corner_value $corner temp] \
        VDD $vdd VDDV $vdd VCM [c vcm] VID [c vid] TCLK $T TRF [c trf] CLOAD [c cload] \
        TSTEP [c tstep] TSTOP [expr {6.6*$T}] VH [expr {$vdd/2}] V90 [expr {0.9*$vdd}] \
        TD2 [expr {2.5*$T}] TD4 [expr {4.5*$T}] TR2 [expr {3*$T}] TR4 [expr {5*$T}] \
        TE2 [expr {3*$T-50e-12}] TE4 [expr {5*$T-50e-12}] \
        C3A [expr {3.5*$T}] C3B [expr {4.5*$T}] C5A [expr {5.5*$T}] C5B [expr {6.5*$T}] \
        F3 [expr {4*$T + [c trf]/2}] F5 [expr {6*$T + [c trf]/2}] \
        WAVE wave.txt
}

# The decide bench's waveform (wrdata): rows of time clk outp outn qdraw qclk.
proc bench::wave {dir} {
    set f [file join $dir wave.txt]
    if {![file exists $f]} { return {} }
    set rows {}
    set ch [open $f]
    gets $ch
    while {[gets $ch line] >= 0} { if {[llength $line] == 6} { lappend rows $line } }
    close $ch
    return $rows
}

proc bench::decide_deck {view corner dir} {
    set deck [file join $dir decide.cir]
    flow::spit $deck [flow::render [template decide.cir] [decide_fields $view $corner]]
    return $deck
}

# Figures from the meas values: the worse polarity of each. A missing or
# non-causal measurement gives "fail", which no limit accepts. Energy is
# the supply's plus the clock driver's (VDD times the charge into clk).
proc bench::decide_figures {meas vdd} {
    set get {{k} {upvar meas m; expr {[dict exists $m $k] ? [dict get $m $k] : "fail"}}}
    foreach k {tdec_p tdec_n treset_p treset_n vd_p vd_n esup_p esup_n eclk_p eclk_n
               q3a q3b q5a q5b k3a k3b k5a k5b} {
        set $k [apply $get $k]
    }
    set f [dict create]
    dict set f tdec   [bench::worst max [list $tdec_p $tdec_n] positive]
    dict set f treset [bench::worst max [list $treset_p $treset_n] positive]
    dict set f sense  [bench::worst min [list [bench::scaled $vd_p [expr {1.0/$vdd}]] \
                                              [bench::scaled $vd_n [expr {-1.0/$vdd}]]]]
    set e_p [bench::sum $esup_p $eclk_p]; set e_n [bench::sum $esup_n $eclk_n]
    dict set f energy [bench::worst max [list $e_p $e_n] positive]
    dict set f energy_clk [bench::worst max [list $eclk_p $eclk_n] positive]
    # The same energy from the charges the circuit integrated (independent check).
    set qp [bench::sum [bench::delta $q3a $q3b] [bench::delta $k3a $k3b]]
    set qn [bench::sum [bench::delta $q5a $q5b] [bench::delta $k5a $k5b]]
    dict set f energy_q [bench::worst max [list [bench::scaled $qp [expr {$vdd*1e-12}]] \
                                                [bench::scaled $qn [expr {$vdd*1e-12}]]] positive]
    foreach k {tdec_p tdec_n treset_p treset_n e_p e_n} { dict set f $k [set $k] }
    return $f
}
proc bench::sum {a b} { expr {[isnum $a] && [isnum $b] ? $a+$b : "fail"} }
proc bench::isnum {v} { string is double -strict $v }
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

# ---- offset: slow ramp over mismatch samples, bisection as a cross-check ----

proc bench::offset_fields {view corner dir first last mode} {
    set vdd [flow::corner_value $corner vdd]
    set dut [flow::dut $view $corner]
    set T [c ramp_tclk]
    set span [c ramp_span]
    if {$mode eq "ramp"} {
        set inputs "Vp inp 0 pwl(0 {vcm-span/2} {ncyc*tclk} {vcm+span/2})\nVn inn 0 pwl(0 {vcm+span/2} {ncyc*tclk} {vcm-span/2})"
        set tstop [expr {[c ramp_cycles]*$T}]
        set tstep [c ramp_tstep]
    } else {
        set inputs "Vp inp 0 dc {vcm}\nVn inn 0 dc {vcm}"
        set tstop $T
        set tstep [c tstep]
    }
    dict create TITLE "$view $corner samples $first..[expr {$last-1}]" \
        MODELS [flow::corner_lines $corner] DUT $dut INST [flow::instance Xdut $dut] \
        TEMP [flow::corner_value $corner temp] VDD $vdd VCM [c vcm] TCLK $T TRF [c trf] \
        SPAN $span NCYC [c ramp_cycles] INPUTS $inputs CLOAD [c cload] REDRAW [kit::get mc_redraw] \
        CIRCUIT [file join $dir offset.cir] FIRST $first LAST $last SEED [c mc_seed] \
        TSTEP $tstep TSTOP $tstop VH [expr {$vdd/2}] TE0 [expr {$T-50e-12}] STEPS [c bisect_steps]
}

# Writes the circuit and control file of one worker; returns the control file.
proc bench::offset_deck {view corner dir first last mode} {
    set fields [offset_fields $view $corner $dir $first $last $mode]
    flow::spit [file join $dir offset.cir] [flow::render [template offset.cir] $fields]
    set ctl [file join $dir offset_$mode.ctl]
    flow::spit $ctl [flow::render [template offset_$mode.ctl] $fields]
    return $ctl
}

# Offsets per sample from a worker's log. Ramp: the trip point lies half a
# step before the first clock edge decided positive; a ramp that never trips
# (or trips at once) gives the span's end, which fails every offset limit.
proc bench::offset_samples {log mode} {
    set T [c ramp_tclk]; set span [c ramp_span]; set n [c ramp_cycles]
    set out [dict create]
    foreach {- s a b} [regexp -all -inline -line {^SAMPLE\s+(\S+)\s+(\S+)\s+(\S+)} $log] {
        set s [expr {int($s)}]
        if {$mode eq "bisect"} {
            dict set out $s [expr {($a+$b)/2.0}]
        } elseif {[isnum $a] && $a > 0} {
            dict set out $s [expr {-$span}]
        } elseif {![isnum $b]} {
            dict set out $s $span
        } else {
            set k [expr {floor(($b - $T/2) / $T)}]
            set t [expr {$T/2 + $k*$T - $T/2}]
            dict set out $s [expr {-$span + 2*$span*$t/($n*$T)}]
        }
    }
    return $out
}

# ---- what flow/sim.tcl and flow/mc.tcl call ----
proc bench::pvt_deck {view corner dir} { decide_deck $view $corner $dir }
proc bench::pvt_figures {dir corner} {
    set log [flow::slurp [file join $dir decide.log]]
    decide_figures [flow::meas_values $log] [flow::corner_value $corner vdd]
}
proc bench::mc_deck {view corner dir first last mode} { offset_deck $view $corner $dir $first $last $mode }
proc bench::mc_samples {log mode} { offset_samples $log $mode }
proc bench::mc_figure {} { return offset }
# Samples pinned at the end of the ramp: the offset lies beyond the span.
proc bench::mc_saturated {values} {
    set span [c ramp_span]
    llength [lmap v $values { if {abs($v) >= $span} { set v } else continue }]
}
