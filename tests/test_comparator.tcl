# The comparator (issue 8), both kits: every PVT row met at the three
# corners of the schematic and the nominal corner of the extraction with
# the benches' short form (trim codes -2..2, the reference flow "cmp"; the
# check judges the extraction's other corners on the datasheet), a short
# fixed-seed Monte Carlo (4 samples on the schematic: the trim search's
# residual on each, the offsets inside the trim's reach), the planted faults (an input device halved, a memory
# switch removed, two trim bits swapped), the gate edges of the figures the
# bench derives, and the independent checks (offset by ramp against
# bisection, noise from .noise against the hand formula from gm, decision
# time from meas against the waveform, power from the supply integral
# against the charge drawn).

# Load a kit and the comparator's bench into this process, with its own
# build folder.
proc cmp_use {kit build {form short}} {
    set flow::opt [dict create kit $kit block comparator build $build form $form view sch]
    kit::load $kit
    source [file join $t::top benches comparator bench.tcl]
}
# Run parts of the PVT bench at one corner in this process; returns the figures.
proc cmp_parts {kit build corner parts {form short}} {
    cmp_use $kit $build $form
    set bench::parts $parts
    set dir [flow::dir sim sch $corner]
    file delete {*}[glob -nocomplain -directory $dir *]
    flow::parallel 1 [list [bench::job [bench::pvt_deck sch $corner $dir]]]
    bench::pvt_figures $dir $corner
}
proc cmp_results {build kit args} {
    set f [file join $build $kit comparator {*}$args results.tcl]
    if {![file exists $f]} { error "no results file $f" }
    flow::read_results $f
}
# The one Monte Carlo run count a view's ramp folder holds (n<runs>), or
# "" when none was run.
proc mc_runs {build kit view} {
    set d [glob -nocomplain -type d -directory [file join $build $kit comparator mc $view ramp] n*]
    if {![llength $d]} { return "" }
    if {[llength $d] != 1} { error "expected one Monte Carlo run folder of $kit $view: $d" }
    string range [file tail [lindex $d 0]] 1 end
}
proc cmp_tcl {script args} { exec tclsh [file join $t::top flow $script] {*}$args 2>@1 }

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # Every PVT row on both views at the three corners (the reference
    # flow's short form); the independent checks read the same runs.
    test comparator_pvt_$kit -needs cmp [string map $K {
        cmp_use @KIT@ $::mainbuild
        set ran 0
        foreach view {sch pex} {
        foreach c [spec::pvt_corners @KIT@] {
            set r [cmp_results $::mainbuild @KIT@ sim $view $c]
            expect {[dict get $r form] eq "short"} "the reference flow's short form: $r"
            # The extraction's corners past the nominal one: on the datasheet.
            if {[dict exists $r skipped]} {
                expect {$view eq "pex" && $c ne [lindex [spec::pvt_corners @KIT@] 0]} "only the extraction's other corners skipped: $view $c"
                continue
            }
            incr ran
            foreach row {cmp_tdec cmp_sense cmp_noise cmp_power cmp_recovery cmp_kickback cmp_trim_step_min cmp_trim_step_max} {
                # A row on the unmet list is the check's business (it must
                # miss there); every other must pass here.
                if {[spec::is_unmet $row @KIT@]} continue
                set fig [spec::get $row -figure]
                expect {[spec::judge $row [dict get $r $fig]] eq "pass"} "$row at $view $c: $fig = [dict get $r $fig]"
            }
            # The independent checks need decisions to read.
            if {![string is double -strict [dict get $r tdec]]} {
                expect {[spec::is_unmet cmp_tdec @KIT@]} "$view $c: no decision time, yet cmp_tdec is not on the unmet list"
                continue
            }
            set dir [file join $::mainbuild @KIT@ comparator sim $view $c]
            set rows [bench::wave $dir]
            expect {[llength $rows] > 100} "$view $c waveform written"
            set T [bench::c tclk]; set vdd [flow::corner_value $c vdd]; set vh [expr {$vdd/2}]
            # Decision time: clock 50 % to the later of dout and doutb through
            # 50 %, read from the waveform, against meas (periods 2 and 4).
            foreach {k sgn} {2 p 4 n} {
                set t0 [cross $rows [expr {($k+0.3)*$T}] $vh rise 1]
                set ta [cross $rows [expr {$t0}] $vh [expr {$sgn eq "p" ? "rise" : "fall"}] 2]
                set tb [cross $rows [expr {$t0}] $vh [expr {$sgn eq "p" ? "fall" : "rise"}] 3]
                set tw [expr {max($ta,$tb) - $t0}]
                expect {abs([dict get $r tdec_$sgn] - $tw) <= max(2e-12, 0.005*$tw)} "$view $c tdec_$sgn [dict get $r tdec_$sgn] vs waveform $tw"
            }
            expect {abs([dict get $r tdec] - max([dict get $r tdec_p],[dict get $r tdec_n])) < 1e-15} "$view $c tdec is the worse polarity"
            # Energy of period 3 (supply and clock driver): the charge the
            # supply and the clock source delivered, integrated here from the
            # written currents, times VDD, against meas' power integral.
            set q [integ $rows [expr {3.5*$T}] [expr {4.5*$T}] 4]
            set qc [integ $rows [expr {3.5*$T}] [expr {4*$T + [bench::c trf]/2}] 5]
            set e [expr {-$vdd*($q + $qc)}]
            expect {abs([dict get $r energy_p] - $e) <= 0.01*abs($e)} "$view $c energy [dict get $r energy_p] vs charge x VDD $e"
            set pw [expr {[dict get $r pstatic_p] + [bench::c decisions]*[bench::c fs]*($e - [dict get $r pstatic_p]*$T)}]
            expect {abs([dict get $r power_p] - $pw) <= 0.01*$pw} "$view $c power [dict get $r power_p] vs $pw from the charge"
            # Kickback: the differential disturbance on the inputs behind the
            # C-DAC's capacitance, (inp-inn)-(sp-sn) against its value at each
            # rising edge, largest over the four decision cycles, read here
            # from the waveform's columns.
            set worst 0.0
            foreach k {2 3 4 5} {
                set ta [expr {($k+0.5)*$T - 20e-12}]; set tb [expr {($k+1.25)*$T - 20e-12}]
                set e0 ""
                foreach row $rows {
                    set t [lindex $row 0]
                    if {$t < $ta} continue
                    if {$t > $tb} break
                    lassign [lrange $row 7 10] vp vn sp sn
                    set ev [expr {($vp - $vn) - ($sp - $sn)}]
                    if {$e0 eq ""} { set e0 $ev }
                    set worst [expr {max($worst, abs($ev - $e0))}]
                }
            }
            set kw [expr {$worst/[bench::c lsb]}]
            expect {abs([dict get $r kick] - $kw) <= max(2e-3, 0.05*$kw)} "$view $c kickback [dict get $r kick] LSB vs waveform $kw LSB"
        }
        }
        # Every schematic corner and the extraction's nominal one ran.
        expect {$ran == [llength [spec::pvt_corners @KIT@]] + 1} "corners run: $ran"
    }]

    # Offset before trim, the trim search and the trim's reach: the
    # reference flow's short fixed-seed Monte Carlo (4 samples on the
    # schematic; the extraction's 30 are the datasheet's);
    # the schematic's samples again by bisection, here.
    test comparator_mc_$kit -needs cmp [string map $K {
        file mkdir [file join $::rundir @KIT@ comparator]
        file copy [file join $::mainbuild @KIT@ comparator netlist] [file join $::rundir @KIT@ comparator netlist]
        set ns [mc_runs $::mainbuild @KIT@ sch]
        cmp_tcl mc.tcl -kit @KIT@ -block comparator -build $::rundir -view sch -runs $ns -jobs 1 -mode bisect
        cmp_use @KIT@ $::rundir
        foreach view {sch pex} {
            # The reference flow's runs of this view (4 on the schematic,
            # none on the extraction: tests/run.tcl).
            set n [mc_runs $::mainbuild @KIT@ $view]
            # CI runs none on the extraction (MCRUNS_PEX=0 leaves n0, whose
            # result says it was skipped; its rows: the datasheet's).
            if {($n eq "" || $n == 0) && $view eq "pex"} continue
            set r [cmp_results $::mainbuild @KIT@ mc $view ramp n$n]
            # The residual after the trim search is judged sample by sample,
            # so four samples are a fair short form of its row; sigma and the
            # cover over three sigma are estimated to about +-40 % by four
            # draws (make signoff judges them on 30). Here every sample's
            # offset must lie inside the trim's reach too.
            # A kit whose residual row is on the unmet list: the check
            # judges it (it must miss there), these need a working trim.
            if {[spec::is_unmet cmp_offset_trimmed @KIT@]} continue
            expect {[spec::judge cmp_offset_trimmed [dict get $r offset_trimmed]] eq "pass"} "$view offset after trim: [dict get $r offset_trimmed] ($r)"
            expect {[dict get $r saturated] == 0} "$view: no sample beyond the ramp: $r"
            set reach [dict get $r trim_reach_mc]
            dict for {s x} [flow::read_results [file join $::mainbuild @KIT@ comparator mc $view ramp n$n samples.tcl]] {
                expect {abs($x) < $reach} "$view sample $s offset $x LSB inside the trim's reach $reach LSB"
            }
        }
        # Offset by ramp against offset by bisection, sample by sample: the
        # ramp's levels are 2*span/steps apart, so half of that, plus 0.25
        # LSB: the ramp comes from one side, a run of decisions of one sign
        # before the first of the other, and the comparator keeps a little
        # memory of them (0.11 LSB past the quantisation measured on
        # SKY130's sample 1); a factor of 2 or a sign still falls far out.
        set a [flow::read_results [file join $::mainbuild @KIT@ comparator mc sch ramp n$ns samples.tcl]]
        set b [flow::read_results [file join $::rundir @KIT@ comparator mc sch bisect n$ns samples.tcl]]
        set tol [expr {[bench::c ramp_span]/double([bench::c ramp_steps]) + 0.25}]
        expect {$ns >= 3 && [dict size $a] == $ns && [dict size $b] == $ns} "$ns samples each (at least 3): $a / $b"
        dict for {s x} $a {
            expect {abs($x - [dict get $b $s]) <= $tol} "sample $s: ramp $x, bisection [dict get $b $s] (within $tol LSB)"
        }
    }]

    # Noise from .noise against the hand formula from gm (hand/comparator.tcl:
    # each stage's gm probed at its current, the band from the chain's f3).
    test comparator_noise_hand_$kit [string map $K {
        cmp_tcl netlist.tcl -kit @KIT@ -block comparator -build $::rundir
        set out [cmp_tcl hand.tcl -kit @KIT@ -block comparator -build $::rundir]
        foreach item {stage1_gain stage2_gain stage3_gain preamp_f3 stage1_noise cmp_noise cmp_offset_sigma trim_step cmp_power} {
            expect {[regexp "(?n)^$item\\s+\\S" $out]} "hand item $item printed:\n$out"
        }
        set h [cmp_results $::rundir @KIT@ hand]
        cmp_use @KIT@ $::rundir
        set c [lindex [spec::pvt_corners @KIT@] 0]
        set f [cmp_parts @KIT@ $::rundir $c {noise}]
        set bn [dict get $f noise_pre]; set hn [dict get $h noise_pre_hand]
        expect {$hn > 0.7*$bn && $hn < 1.4*$bn} "preamplifier noise: .noise $bn LSB, hand $hn LSB"
        expect {abs([dict get $f a0] - [dict get $h gain_hand]) <= 0.02*[dict get $f a0]} "gain: bench [dict get $f a0], hand [dict get $h gain_hand]"
        expect {[bench::c latch_noise] >= [dict get $h latch_noise_hand]} "the bench's latch noise [bench::c latch_noise] covers the hand estimate [dict get $h latch_noise_hand]"
    }]

    # a. One input device of the first stage halved in width: its offset
    # lies beyond the trim's reach, the offset after trim fails.
    test fault_cmp_input_halved_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] comparator_input_halved_@KIT@.patch]
        make_copy_ok $copy $::rundir BLOCK=comparator KIT=@KIT@ netlist
        exec tclsh [file join $copy flow mc.tcl] -kit @KIT@ -block comparator -build $::rundir -view sch -runs 1 -jobs 1 2>@1
        set r [cmp_results $::rundir @KIT@ mc sch ramp n1]
        expect {[spec::judge cmp_offset_trimmed [dict get $r offset_trimmed]] eq "miss"} "offset after trim to fail: $r"
    }]

    # b. The first stage's memory switch removed: the decision after a
    # full-scale input follows the old input, recovery fails.
    test fault_cmp_memory_switch_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] comparator_memory_switch_@KIT@.patch]
        make_copy_ok $copy $::rundir BLOCK=comparator KIT=@KIT@ netlist
        cmp_use @KIT@ $::rundir
        set f [cmp_parts @KIT@ $::rundir [lindex [spec::pvt_corners @KIT@] 0] {recovery}]
        expect {[spec::judge cmp_recovery [dict get $f recovery]] eq "miss"} "recovery to fail: $f"
        expect {[dict get $f recovery_fs] > 0.9} "the full-scale decisions themselves right: $f"
    }]

    # c. Trim bits 0 and 1 swapped at the comparator's pins: the trim
    # steps are no longer monotonic.
    test fault_cmp_trim_swapped_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] comparator_trim_swapped_@KIT@.patch]
        make_copy_ok $copy $::rundir BLOCK=comparator KIT=@KIT@ netlist
        set f [cmp_parts @KIT@ $::rundir [lindex [spec::pvt_corners @KIT@] 0] {trim}]
        expect {[spec::judge cmp_trim_step_min [dict get $f trim_step_min]] eq "miss"} "trim step row to fail: $f"
    }]
}

# Gate edges specific to the comparator's figures (the judge itself is
# edge_every_row_both_sides): the trim steps as bench::trim_figures makes
# them, the residual the search leaves, and the verdicts while the
# extraction is missing.
test comparator_edges {
    cmp_use sky130 $::rundir
    set lsb 1.0
    # Steps of 0.5 and 1.5 exactly pass; a hair outside fails; a step <= 0
    # (non-monotonic) fails; a missing code fails.
    foreach {steps want_min want_max} {
        {0.5 1 1 1.5}      pass pass
        {0.4999 1 1 1}     miss pass
        {1 1 1 1.5001}     pass miss
        {1 -0.2 1 1}       miss pass
    } {
        set t [dict create 0 0.0]
        set n [expr {[llength $steps]/2}]
        set v 0.0
        for {set c 1} {$c <= $n} {incr c} { set v [expr {$v + [lindex $steps [expr {$n+$c-1}]]}]; dict set t $c $v }
        set v 0.0
        for {set c -1} {$c >= -$n} {incr c -1} { set v [expr {$v - [lindex $steps [expr {$n+$c}]]}]; dict set t $c $v }
        set f [bench::trim_figures $t [list -$n $n]]
        expect {[spec::judge cmp_trim_step_min [dict get $f trim_step_min]] eq $want_min} "steps $steps: min [dict get $f trim_step_min] -> $want_min"
        expect {[spec::judge cmp_trim_step_max [dict get $f trim_step_max]] eq $want_max} "steps $steps: max [dict get $f trim_step_max] -> $want_max"
    }
    set t [dict create -1 -1.0 0 0.0 1 1.0]
    set f [bench::trim_figures $t {-2 2}]
    expect {[spec::judge cmp_trim_step_min [dict get $f trim_step_min]] eq "miss"} "a missing code fails"
    # The residual the search keeps: a sample at 0.49 LSB passes, 0.51 fails,
    # whichever sign; a run with a sample missing fails.
    foreach {res want} {0.49 pass -0.49 pass 0.51 miss -0.51 miss} {
        set logs [list "SAMPLE 0 1.0 -1 0.1\nREACH 0 -12 0 12" "SAMPLE 1 -2.0 2 $res"]
        set r [bench::mc_extra $logs ramp 2]
        expect {[spec::judge cmp_offset_trimmed [dict get $r offset_trimmed]] eq $want} "residual $res -> $want: $r"
    }
    set r [bench::mc_extra [list "SAMPLE 0 1.0 -1 0.1"] ramp 2]
    expect {[spec::judge cmp_offset_trimmed [dict get $r offset_trimmed]] eq "miss"} "a missing sample fails"
    # Reach over three sigma: the offsets 1 and -1 LSB (sigma 1.414) and a
    # reach of 4.2426 are a cover of exactly 1.
    set r [bench::mc_extra [list "SAMPLE 0 1.0 -1 0.1\nREACH 0 -4.2426 0 4.2427" "SAMPLE 1 -1.0 1 0.1"] ramp 2]
    expect {abs([dict get $r trim_cover] - 4.2426/(3*sqrt(2))) < 1e-9} "cover = reach / 3 sigma: $r"
    # With a systematic offset (mean 2 LSB, the same sigma) the reach down
    # must hold the mean too: 6.2426 LSB down is a cover of 1 whatever the
    # reach up; the same reach either side of the mean (4.2426) is 0.53.
    foreach {tl th want} {-3.2426 13 1.0 -1.2426 7.2426 0.5286} {
        set r [bench::mc_extra [list "SAMPLE 0 3.0 -3 0.1\nREACH 0 $tl 3 $th" "SAMPLE 1 1.0 -1 0.1"] ramp 2]
        expect {abs([dict get $r trim_cover] - $want) < 1e-3} "mean 2 LSB, reach $tl..$th about 3: cover [dict get $r trim_cover], want $want"
    }
    # A comparator row measured on the schematic and met, with no
    # extraction yet, stays UNMET (listed); met on both views it would fail
    # CI until taken off the list.
    source [file join $t::top flow check.tcl]
    cmp_use sky130 $::rundir
    set row cmp_kickback
    # The row on the unmet list, whether or not it stands there now.
    spec::unmet $row sky130 "planted by comparator_edges"
    flow::inputs {}
    foreach p [flow::row_points $row sky130] {
        lassign $p view corner
        if {$view ne "sch"} continue
        set f [flow::results_file $::rundir sky130 $row $view $corner]
        file mkdir [file dirname $f]
        flow::write_results $f [dict create kick 0.01]
    }
    lassign [check::run $::rundir [list $row] sky130] fails lines
    expect {$fails == 0 && [string match UNMET* [lindex $lines end]]} "sch met, pex missing: UNMET: [lindex $lines end]"
    foreach p [flow::row_points $row sky130] {
        lassign $p view corner
        set f [flow::results_file $::rundir sky130 $row $view $corner]
        file mkdir [file dirname $f]
        flow::write_results $f [dict create kick 0.01]
    }
    lassign [check::run $::rundir [list $row] sky130] fails lines
    expect {$fails == 1 && [string match FAIL* [lindex $lines end]]} "met on both views while listed: FAIL: [lindex $lines end]"
}

# Waveform helpers: the time a column crosses a level (rise|fall) first
# after t0, linearly interpolated; the integral of a column between times.
proc cross {rows t0 level sense col} {
    set prev {}
    foreach r $rows {
        set t [lindex $r 0]; set v [lindex $r $col]
        if {$prev ne "" && $t > $t0} {
            lassign $prev tp vp
            set hit [expr {$sense eq "rise" ? ($vp < $level && $v >= $level) : ($vp > $level && $v <= $level)}]
            if {$hit} { return [expr {$tp + ($level-$vp)*($t-$tp)/($v-$vp)}] }
        }
        set prev [list $t $v]
    }
    error "no $sense crossing of $level after $t0 in column $col"
}
proc integ {rows ta tb col} {
    set s 0.0; set prev {}
    foreach r $rows {
        set t [lindex $r 0]; set v [lindex $r $col]
        if {$prev ne ""} {
            lassign $prev tp vp
            set a [expr {max($tp,$ta)}]; set b [expr {min($t,$tb)}]
            if {$b > $a} {
                set va [expr {$vp + ($v-$vp)*($a-$tp)/($t-$tp)}]
                set vb [expr {$vp + ($v-$vp)*($b-$tp)/($t-$tp)}]
                set s [expr {$s + ($va+$vb)/2*($b-$a)}]
            }
        }
        set prev [list $t $v]
    }
    return $s
}

# ---- The comparator's layout (issue 8): gates and planted faults ----
# The layout gates run in the comparator's reference flow (-needs cmp);
# each fault is a patch of the copy's layout/<kit>/comparator.tcl
# (tests/cases/comparator_*_<kit>.patch) that paints it where the anchors
# layout::draw returns say.
proc cmp_copy_make {copy build args} { make_copy_ok $copy $build BLOCK=comparator {*}$args }
foreach kit [kits] {
    set K [list @KIT@ $kit]

    # Every gate of the schematic's transistors is drawn, found and
    # enclosed; the extraction's devices carry the schematic's names.
    test comparator_layout_$kit -needs cmp [string map $K {
        cmp_use @KIT@ $::mainbuild
        set r [cmp_results $::mainbuild @KIT@ ring]
        expect {[dict get $r gates] >= [dict get $r gates_schematic] && [dict get $r open_gates] == 0} "every gate enclosed, one a unit: $r"
        set l [cmp_results $::mainbuild @KIT@ lvs]
        expect {[dict get $l mismatches] == 0 && [dict get $l unique] == 1} "LVS clean: $l"
        set d [cmp_results $::mainbuild @KIT@ drc]
        expect {[dict get $d magic_errors] == 0 && [dict get $d klayout_errors] == 0} "DRC clean: $d"
        foreach f [glob [file join $::mainbuild @KIT@ comparator pex * comparator.spice]] {
            set names [lmap d [flow::devices $f] { dict get $d name }]
            expect {[llength [lsearch -all -regexp $names {^X[0-9]+$}]] == 0} "every extracted transistor named after the schematic in $f"
        }
    }]

    # A net opened in the layout -> LVS fails.
    test fault_cmp_net_opened_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] comparator_open_net_@KIT@.patch]
        cmp_copy_make $copy $::rundir KIT=@KIT@ lvs
        set r [cmp_results $::rundir @KIT@ lvs]
        expect {[spec::judge cmp_lvs [dict get $r mismatches]] eq "miss"} "LVS to fail: $r"
    }]

    # A device size inside a subcircuit (a trim capacitor's W 5 % wide):
    # tests/test_lvs.tcl, lvs_comparator_<kit>_trim_w_wide.

    # A metal spacing cut -> both DRC decks fail.
    test fault_cmp_spacing_cut_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] comparator_spacing_cut_@KIT@.patch]
        cmp_copy_make $copy $::rundir KIT=@KIT@ drc
        set r [cmp_results $::rundir @KIT@ drc]
        expect {[spec::judge cmp_drc_magic [dict get $r magic_errors]] eq "miss"} "Magic DRC to fail: $r"
        expect {[spec::judge cmp_drc_klayout [dict get $r klayout_errors]] eq "miss"} "KLayout DRC to fail: $r"
    }]

    # The guard ring deleted -> the ring check fails, every gate still found.
    test fault_cmp_ring_deleted_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] comparator_ring_deleted_@KIT@.patch]
        cmp_copy_make $copy $::rundir KIT=@KIT@ ring
        set r [cmp_results $::rundir @KIT@ ring]
        expect {[spec::judge cmp_ring [dict get $r open_gates]] eq "miss"} "ring check to fail: $r"
        expect {[dict get $r gates] == [dict get $r gates_expected] && [dict get $r gates] > 100} "every gate found: $r"
    }]
}

# The spread rows (-minruns 30: offset sigma, the trim's cover) of a run
# folder with a shorter Monte Carlo are judged on the committed datasheet's
# figures, only while the datasheet's design sources are unchanged: a
# datasheet figure past the limit fails, one inside passes, a changed
# source makes it stale (a miss), a missing datasheet or row unmeasured.
test comparator_spread_rows_from_datasheet {
    source [file join $t::top flow check.tcl]
    cmp_use sky130 $::rundir
    set check::reports [file join $::rundir reports]
    file mkdir $check::reports
    set f [flow::results_file $::rundir sky130 cmp_offset_sigma sch mc]
    set f [file join [file dirname [file dirname $f]] n4 results.tcl]
    file mkdir [file dirname $f]
    flow::write_results $f [dict create offset_sigma 1.0 runs 4 trim_cover 9.0]
    # The extraction's Monte Carlo left out on purpose (MCRUNS_PEX=0): its
    # result says so.
    set fp [file join [string map {/mc/sch/ /mc/pex/} [file dirname [file dirname $f]]] n0 results.tcl]
    file mkdir [file dirname $fp]
    flow::write_results $fp [dict create runs 0 skipped 1]
    set src [file join $t::top spec corners.tcl]
    set sum [flow::md5 $src]
    foreach {sigma cover srcsum want} [list 4.999 1.001 $sum {pass pass} 5.001 0.999 $sum {miss miss} 1 2 [string repeat 0 32] {miss miss}] {
        flow::spit [file join $check::reports comparator-sky130.md] [join [list \
            "| cmp_offset_sigma | 9.9 LSB | <= 5 LSB | a hand-analysis line of the same row, no verdict |" \
            "| cmp_offset_sigma | <= 5 LSB | $sigma | $sigma | PASS |" \
            "| cmp_trim_cover | >= 1 ratio | $cover | $cover | PASS |" \
            "<!-- source spec/corners.tcl $srcsum -->"] \n]
        foreach row {cmp_offset_sigma cmp_trim_cover} w $want {
            set js [lmap p [check::points $::rundir $row sky130] { lindex $p 3 }]
            expect {$js eq [list $w $w]} "$row from the datasheet ($sigma, $cover, source $srcsum): $js, want $w"
        }
    }
    # No result file at all for the extraction's Monte Carlo: unmeasured,
    # whatever the datasheet holds.
    flow::spit [file join $check::reports comparator-sky130.md] [join [list \
        "| cmp_offset_sigma | <= 5 LSB | 4.999 | 4.999 | PASS |" "<!-- source spec/corners.tcl $sum -->"] \n]
    file rename $fp $fp.away
    set js [lmap p [check::points $::rundir cmp_offset_sigma sky130] { lindex $p 3 }]
    expect {$js eq {pass none}} "the extraction's Monte Carlo without a result file: unmeasured, $js"
    file rename $fp.away $fp
    file delete [file join $check::reports comparator-sky130.md]
    set js [lmap p [check::points $::rundir cmp_offset_sigma sky130] { lindex $p 3 }]
    expect {$js eq {none none}} "no datasheet: unmeasured, $js"
    # A figure over the whole trim sweep (-fullform) of a short-form run
    # folder: the datasheet's, the same way.
    foreach c {tt ss} {
        set fp [flow::results_file $::rundir sky130 cmp_trim_step_min sch $c]
        file mkdir [file dirname $fp]
        flow::write_results $fp [dict create form short trim_step_min 0.9]
    }
    flow::spit [file join $check::reports comparator-sky130.md] [join [list \
        "| cmp_trim_step_min | >= 0.5 ratio | 0.49 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 | UNMET |" "<!-- source spec/corners.tcl $sum -->"] \n]
    set js [lmap p [check::points $::rundir cmp_trim_step_min sky130] { lindex $p 3 }]
    expect {[lindex $js 0] eq "miss" && [lindex $js 1] eq "pass"} "short-form trim steps judged on the datasheet's full sweep: $js"
    file delete [file join $check::reports comparator-sky130.md]
    # A corner the run skipped (CI's extraction past the nominal corner):
    # a row of one figure a point, cmp_tdec, takes the datasheet's figure
    # for that point; just past the limit it misses, just inside it passes,
    # the run's own corners are judged on the run's figures.
    flow::inputs {}
    foreach c {tt ss ff} {
        set fp [flow::results_file $::rundir sky130 cmp_tdec pex $c]
        file mkdir [file dirname $fp]
        flow::write_results $fp [expr {$c eq "tt" ? [dict create form short tdec 2.0e-9] : [dict create form short skipped 1]}]
    }
    foreach {ss want} {3.459 pass 3.461 miss} {
        flow::spit [file join $check::reports comparator-sky130.md] [join [list             "| cmp_tdec | <= 3.46 ns | 1 | 1 | 1 | 9 | $ss | 3.4 | UNMET |" "<!-- source spec/corners.tcl $sum -->"] \n]
        set pts [check::points $::rundir cmp_tdec sky130]
        set js [lmap p [lrange $pts 3 end] { lindex $p 3 }]
        expect {$js eq [list pass $want pass]} "extraction tt from the run (2.0, not the datasheet's 9), ss $ss and ff 3.4 from the datasheet: $js"
    }
    file delete [file join $check::reports comparator-sky130.md]
    # With 30 runs the run folder's own figure is judged.
    set f30 [file join [file dirname [file dirname $f]] n30 results.tcl]
    file mkdir [file dirname $f30]
    flow::inputs {}
    flow::write_results $f30 [dict create offset_sigma 5.5 runs 30]
    set js [lmap p [check::points $::rundir cmp_offset_sigma sky130] { lindex $p 3 }]
    expect {[lindex $js 0] eq "miss"} "a 30-run figure past the limit fails: $js"
}
