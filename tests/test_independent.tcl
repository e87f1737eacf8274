# Independent checks (issue 2, item 9): each reported figure against a
# second measurement made another way, tight enough to catch a factor of 2,
# a swapped edge or sense, and the better polarity reported for the worse.

# Time a column crosses a level (dir rise|fall) first after t0, linearly
# interpolated; the column is an expression of the row's values.
proc crossing {rows t0 level sense expr} {
    set prev {}
    foreach r $rows {
        lassign $r t clk p n q k
        set v [expr $expr]
        if {$prev ne "" && $t > $t0} {
            lassign $prev tp vp
            set hit [expr {$sense eq "rise" ? ($vp < $level && $v >= $level) : ($vp > $level && $v <= $level)}]
            if {$hit} { return [expr {$tp + ($level-$vp)*($t-$tp)/($v-$vp)}] }
        }
        set prev [list $t $v]
    }
    error "no $sense crossing of $level after $t0"
}
proc at {rows t0 expr} {
    set prev {}
    foreach r $rows {
        lassign $r t clk p n q k
        set v [expr $expr]
        if {$t >= $t0 && $prev ne ""} {
            lassign $prev tp vp
            return [expr {$vp + ($v-$vp)*($t0-$tp)/($t-$tp)}]
        }
        set prev [list $t $v]
    }
    error "no sample at $t0"
}
proc close_to {a b rel abs} { expr {abs($a-$b) <= max($abs, $rel*abs($b))} }

foreach kit [kits] {
foreach view {sch pex} {
    test indep_times_${view}_$kit -needs main [string map [list @VIEW@ $view @KIT@ $kit] {
        use_kit @KIT@
        source [file join $t::top benches latch bench.tcl]
        set T [bench::c tclk]
        foreach c [spec::pvt_corners @KIT@] {
            set dir [file join $::mainbuild @KIT@ latch sim @VIEW@ $c]
            set r [flow::read_results [file join $dir results.tcl]]
            set vdd [flow::corner_value $c vdd]
            set rows [bench::wave $dir]
            expect {[llength $rows] > 100} "@VIEW@/$c waveform written"
            set vh [expr {$vdd/2}]; set v90 [expr {0.9*$vdd}]
            set vmin {min($p,$n)}
            # Decision: clock rising 50 % to the first output falling through
            # 50 %, in period 2 (+1 LSB) and period 4 (-1 LSB).
            set tp [expr {[crossing $rows [expr {2.5*$T}] $vh fall $vmin] - [crossing $rows [expr {2*$T}] $vh rise {$clk}]}]
            set tn [expr {[crossing $rows [expr {4.5*$T}] $vh fall $vmin] - [crossing $rows [expr {4*$T}] $vh rise {$clk}]}]
            expect {[close_to [dict get $r tdec_p] $tp 0.005 1e-12]} "@VIEW@/$c tdec_p [dict get $r tdec_p] vs waveform $tp"
            expect {[close_to [dict get $r tdec_n] $tn 0.005 1e-12]} "@VIEW@/$c tdec_n [dict get $r tdec_n] vs waveform $tn"
            expect {[close_to [dict get $r tdec] [expr {max($tp,$tn)}] 0.002 0.2e-12]} "@VIEW@/$c tdec is the worse polarity"
            # Reset: clock falling 50 % to both outputs back above 90 %.
            set rp [expr {[crossing $rows [expr {3*$T}] $v90 rise $vmin] - [crossing $rows [expr {2.9*$T}] $vh fall {$clk}]}]
            set rn [expr {[crossing $rows [expr {5*$T}] $v90 rise $vmin] - [crossing $rows [expr {4.9*$T}] $vh fall {$clk}]}]
            expect {[close_to [dict get $r treset] [expr {max($rp,$rn)}] 0.005 1e-12]} "@VIEW@/$c treset [dict get $r treset] vs waveform [expr {max($rp,$rn)}]"
            # Sense: the sign and size of outp-outn at the end of each evaluation.
            set sp [expr {[at $rows [expr {3*$T-50e-12}] {$p-$n}]/$vdd}]
            set sn [expr {-[at $rows [expr {5*$T-50e-12}] {$p-$n}]/$vdd}]
            expect {[close_to [dict get $r sense] [expr {min($sp,$sn)}] 0.01 0.01]} "@VIEW@/$c sense [dict get $r sense] vs waveform [expr {min($sp,$sn)}]"
            # Energy: supply-power and clock-current integrals (reported)
            # against the charges the bench's integrators drew from the
            # supply and pushed into clk, read here from the waveform.
            # The clock's charge counts while the driver holds clk high: from
            # the rising edge to the middle of the falling one.
            set f3 [expr {4*$T + [bench::c trf]/2}]; set f5 [expr {6*$T + [bench::c trf]/2}]
            set q3 [expr {[at $rows [expr {4.5*$T}] {$q}] - [at $rows [expr {3.5*$T}] {$q}]
                          + [at $rows $f3 {$k}] - [at $rows [expr {3.5*$T}] {$k}]}]
            set q5 [expr {[at $rows [expr {6.5*$T}] {$q}] - [at $rows [expr {5.5*$T}] {$q}]
                          + [at $rows $f5 {$k}] - [at $rows [expr {5.5*$T}] {$k}]}]
            set eq [expr {$vdd*1e-12*max($q3,$q5)}]
            expect {[close_to [dict get $r energy] $eq 0.01 0]} "@VIEW@/$c energy [dict get $r energy] vs charge $eq"
            # The clock's share is there (a few % to 15 %: the comparison
            # above, at 1 %, would miss its absence only below that).
            expect {[dict get $r energy_clk] > 0.02*[dict get $r energy]} "@VIEW@/$c clock energy counted: [dict get $r energy_clk] of [dict get $r energy]"
        }
    }]
}
}

# Offset: the ramp's trip points against bisection of the trip point with
# DC inputs, for the same mismatch samples (same seeds: sample i is seed
# mc_seed + i in either run, flow_mc_seeds_repeatable_*). The bisection
# runs on the first 10 of the schematic's 30 samples and the first 4 of
# the extraction's 30 (14 halvings of the interval a sample, a transient
# each: 2 to 7 s a sample); each bisected sample within 1.2 ramp steps
# of the ramp's. On the schematic the reported mean and sigma are held
# twice: to the statistics of the 30 ramp samples the run wrote (the
# figures are made from all of them, by the formula they name), and the
# ramp's statistics of the bisected samples to the bisection's (mean
# within 0.6 step, sigma within 5 %): a factor of 2, a sign or a wrong
# sample set is caught.
foreach kit [kits] {
foreach {view runs} {sch 10 pex 4} {
    test indep_offset_${view}_$kit -needs main [string map [list @VIEW@ $view @RUNS@ $runs @KIT@ $kit] {
        file mkdir [file join $::rundir @KIT@ latch]
        foreach d {netlist pex} {
            file copy -force [file join $::mainbuild @KIT@ latch $d] [file join $::rundir @KIT@ latch $d]
        }
        exec tclsh [file join $t::top flow mc.tcl] -kit @KIT@ -build $::rundir -view @VIEW@ -runs @RUNS@ -mode bisect -jobs 1
        set ramp [flow::read_results [file join $::mainbuild @KIT@ latch mc @VIEW@ ramp n30 samples.tcl]]
        set bis [flow::read_results [file join $::rundir @KIT@ latch mc @VIEW@ bisect n@RUNS@ samples.tcl]]
        expect {[dict size $bis] == @RUNS@} "@RUNS@ bisection samples"
        expect {[dict size $ramp] == 30} "30 ramp samples"
        use_kit @KIT@
        source [file join $t::top benches latch bench.tcl]
        set step [expr {2*[bench::c ramp_span]/[bench::c ramp_cycles]}]
        dict for {s v} $bis {
            expect {abs([dict get $ramp $s] - $v) <= 1.2*$step} "sample $s: ramp [dict get $ramp $s] vs bisection $v"
        }
        if {"@VIEW@" eq "sch"} {
            proc stats {vals} {
                set n [llength $vals]
                set mean [expr {[tcl::mathop::+ {*}$vals]/double($n)}]
                set ss 0; foreach v $vals { set ss [expr {$ss+($v-$mean)**2}] }
                list $mean [expr {sqrt($ss/($n-1))}]
            }
            # The reported figures: the statistics of all 30 ramp samples.
            set r [flow::read_results [file join $::mainbuild @KIT@ latch mc @VIEW@ ramp n30 results.tcl]]
            lassign [stats [dict values $ramp]] mean sigma
            expect {abs([dict get $r offset_mean]-$mean) <= 1e-9} "reported mean [dict get $r offset_mean] vs the 30 ramp samples' $mean"
            expect {[close_to [dict get $r offset_sigma] $sigma 1e-6 0]} "reported sigma [dict get $r offset_sigma] vs the 30 ramp samples' $sigma"
            # The ramp's statistics against the bisection's, same samples.
            lassign [stats [dict values $bis]] bmean bsigma
            lassign [stats [lmap s [dict keys $bis] { dict get $ramp $s }]] rmean rsigma
            expect {abs($rmean-$bmean) <= 0.6*$step} "mean of the ramp's [dict size $bis] samples $rmean vs bisection $bmean"
            expect {[close_to $rsigma $bsigma 0.05 0]} "sigma of the ramp's [dict size $bis] samples $rsigma vs bisection $bsigma"
        }
    }]
}
}

# Extraction: each signal net's capacitance in the R+C netlist (after the
# flow removes what extresist counts twice) against Magic's extraction
# without resistor networks, net by net, read here from the files (the gate
# flow/pexcheck.tcl does the same; this holds its figure to them).
foreach kit [kits] {
    test indep_pex_capacitance_$kit -needs main [string map [list @KIT@ $kit] {
        source [file join $t::top flow pex.tcl]
        set worst 0.0
        foreach rc {nom max min} {
            set dir [file join $::mainbuild @KIT@ latch pex $rc]
            foreach {which f} [list rc latch.spice c latch_c.spice] {
                set tot($which) [dict create]
                foreach c [pex::caps [file join $dir $f]] {
                    lassign $c n a b v
                    foreach x [lsort -unique [list [pex::net $a] [pex::net $b]]] { dict set tot($which) $x [expr {[pex::dget $tot($which) $x] + $v}] }
                }
            }
            foreach net {outp outn xn xp tail inp inn clk} {
                set a [dict get $tot(rc) $net]; set b [dict get $tot(c) $net]
                expect {abs($a-$b) <= 0.05*$b} "$rc $net: [format %.3g $a] F in the R+C netlist, [format %.3g $b] F without networks"
                set worst [expr {max($worst, abs($a-$b)/$b)}]
            }
        }
        set r [results $::mainbuild @KIT@ pexcheck]
        expect {abs([dict get $r cap_match] - $worst) <= 1e-6 + 0.01*$worst} "gate figure [dict get $r cap_match] vs $worst"
    }]
}
