# Gate edges: every gate has a case just past its limit that must fail and
# one just inside that must pass -- each spec row on each side it has, the
# verdict rules of the unmet list, and the layout gates on real layouts.

# Values just inside and just past a limit: a relative step for real
# figures, one unit for counts.
proc edge_values {row side} {
    set lim [spec::get $row $side]
    if {[spec::get $row -unit] eq "count"} {
        return [expr {$side eq "-max" ? [list $lim [expr {$lim+1}]] : [list $lim [expr {$lim-1}]]}]
    }
    set eps [expr {abs($lim) > 0 ? abs($lim)*1e-6 : 1e-12}]
    if {$side eq "-max"} { return [list [expr {$lim-$eps}] [expr {$lim+$eps}]] }
    return [list [expr {$lim+$eps}] [expr {$lim-$eps}]]
}

test edge_every_row_both_sides {
    set n 0
    foreach row [dict keys $spec::rows] {
        foreach side {-min -max} {
            if {[spec::get $row $side] eq ""} continue
            lassign [edge_values $row $side] inside past
            expect {[spec::judge $row $inside] eq "pass"} "$row $side: $inside passes"
            expect {[spec::judge $row $past] eq "miss"} "$row $side: $past fails"
            incr n
        }
        expect {[spec::judge $row fail] eq "miss"} "$row: an unmeasured figure fails"
    }
    puts "$n row sides"
}

# The checker's verdicts on result files written here: a missed binding
# row fails unless listed, a listed row that is met fails, stretch never.
test edge_unmet_list_rules {
    use_kit
    source [file join $t::top flow check.tcl]
    set row latch_tdec
    set lim [spec::get $row -max]
    foreach {value listed want} [list [expr {$lim*0.999}] 0 PASS [expr {$lim*1.001}] 0 FAIL \
                                      [expr {$lim*0.999}] 1 FAIL [expr {$lim*1.001}] 1 UNMET] {
        set build [file join $::rundir b[incr i]]
        foreach p [flow::row_points $row sky130] {
            lassign $p view corner
            set f [flow::results_file $build sky130 $row $view $corner]
            file mkdir [file dirname $f]
            flow::write_results $f [dict create tdec $value]
        }
        set saved $spec::unmet
        if {$listed} { spec::unmet $row sky130 "test" }
        lassign [check::run $build [list $row] sky130] fails lines
        set spec::unmet $saved
        expect {[lindex [lindex $lines end] 0] eq $want} "tdec=$value listed=$listed -> $want, got: [lindex $lines end]"
    }
    # A row never measured and not listed fails.
    lassign [check::run [file join $::rundir empty] {latch_sense} sky130] fails lines
    expect {[string match FAIL* [lindex $lines end]]} "unmeasured unlisted row fails"
    # Stretch rows never fail.
    lassign [check::run [file join $::rundir empty] {adc_sndr_slow} sky130] fails lines
    expect {$fails == 0 && [string match STRETCH* [lindex $lines end]]} "stretch row gates nothing"
}

# DRC: a metal1 spacing at exactly the minimum passes both decks, one grid
# step (5 nm) less fails both.
test edge_drc_spacing_inside {
    make_ok $::rundir PATCH=[file join $t::top tests cases latch_spacing_inside.tcl] drc
    set r [results $::rundir drc]
    expect {[dict get $r magic_errors] == 0 && [dict get $r klayout_errors] == 0} "0 errors at min spacing: $r"
}
test edge_drc_spacing_past {
    make_ok $::rundir PATCH=[file join $t::top tests cases latch_spacing_edge.tcl] drc
    set r [results $::rundir drc]
    expect {[dict get $r magic_errors] > 0} "Magic flags min spacing - 5 nm: $r"
    expect {[dict get $r klayout_errors] > 0} "KLayout flags min spacing - 5 nm: $r"
}

# Ring: a gap of one grid step opens the ring.
test edge_ring_gap {
    make_ok $::rundir PATCH=[file join $t::top tests cases latch_ring_gap.tcl] ring
    set r [results $::rundir ring]
    expect {[dict get $r open_gates] > 0} "a 5 nm gap opens the ring: $r"
}

# LVS: netgen's tolerance on W is 1 % (kit set-up): a schematic W 0.5 % off
# still matches, 2 % off is a property error.
test edge_lvs_width_inside {
    set sch [schematic_with $::rundir {"name=M1\nW=2\n" "name=M1\nW=2.01\n"}]
    make_ok $::rundir SCH=$sch lvs
    set r [results $::rundir lvs]
    expect {[dict get $r mismatches] == 0} "W +0.5 % within tolerance: $r"
}
test edge_lvs_width_past {
    set sch [schematic_with $::rundir {"name=M1\nW=2\n" "name=M1\nW=2.04\n"}]
    make_ok $::rundir SCH=$sch lvs
    set r [results $::rundir lvs]
    expect {[dict get $r mismatches] > 0 && [dict get $r property_errors] > 0} "W +2 % is a property error: $r"
}
