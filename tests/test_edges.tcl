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
    source [file join $t::top flow check.tcl]
    use_kit
    set row latch_tdec
    set lim [spec::get $row -max]
    foreach {value listed want} [list [expr {$lim*0.999}] 0 PASS [expr {$lim*1.001}] 0 FAIL \
                                      [expr {$lim*0.999}] 1 FAIL [expr {$lim*1.001}] 1 UNMET] {
        set build [file join $::rundir b[incr i]]
        flow::inputs {}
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

# Layout gate edges on both kits. DRC: a metal1 spacing at exactly the
# minimum passes both decks, one grid step (5 nm) less fails both. Ring: a
# band narrowed to exactly the minimum tap width still closes the ring, one
# grid step narrower opens it, and so does a gap of one grid step. Each
# case is a patch of tests/cases/ on a copy of the design (design_copy).
# (LVS's edges, a W or L just inside and just past the netgen set-up's
# tolerance, are in tests/test_lvs.tcl.)
foreach kit [kits] {
    set K [list @KIT@ $kit]
    test edge_drc_spacing_inside_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_spacing_inside_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ drc
        set r [results $::rundir @KIT@ drc]
        expect {[dict get $r magic_errors] == 0 && [dict get $r klayout_errors] == 0} "0 errors at min spacing: $r"
    }]
    test edge_drc_spacing_past_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_spacing_edge_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ drc
        set r [results $::rundir @KIT@ drc]
        expect {[dict get $r magic_errors] > 0} "Magic flags min spacing - 5 nm: $r"
        expect {[dict get $r klayout_errors] > 0} "KLayout flags min spacing - 5 nm: $r"
    }]
    test edge_ring_neck_inside_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_ring_neck_inside_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ ring
        set r [results $::rundir @KIT@ ring]
        expect {[dict get $r open_gates] == 0 && [dict get $r gates] == 11} "a band of the minimum tap width closes the ring: $r"
    }]
    test edge_ring_neck_past_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_ring_neck_past_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ ring
        set r [results $::rundir @KIT@ ring]
        expect {[dict get $r open_gates] > 0} "a band one grid step under the minimum opens the ring: $r"
    }]
}
