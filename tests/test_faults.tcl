# Planted faults (issue 2, item 7; issue 5, item 4 and a-d), on both kits:
# each a patch of tests/cases/ applied to a copy of the design
# (design_copy), whose unchanged flow runs into the test's own run folder;
# the test passes only if the gate fails for the planted reason.

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # a. One input device halved in width -> the offset row fails. The
    # gating Monte Carlo (make mc30) in 4 runs (MCRUNS=4) of its 30: the
    # halved device's systematic offset puts every sample near or past
    # the ramp's span (60 mV; 29 and 30 of 30 in the 30-run form). Four
    # draws of a latch that meets its rows (mean within +-2 mV, sigma up
    # to 10 mV) could miss the mean row by themselves, so the mean of the
    # four must also lie past the row's limit by three standard errors of
    # four such draws (2 + 3*10/sqrt(4) = 17 mV): the fault, not the draws.
    test fault_a_input_device_halved_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_input_halved_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ MCRUNS=4 mc30
        set r [results $::rundir @KIT@ mc sch ramp n4]
        expect {[dict get $r runs] == 4} "4 runs: $r"
        expect {[spec::judge latch_offset_mean [dict get $r offset_mean]] eq "miss"} "offset mean row to fail: $r"
        set far [expr {max(abs([spec::get latch_offset_mean -max]), abs([spec::get latch_offset_mean -min])) + 3*[spec::get latch_offset_sigma -max]/sqrt(4)}]
        expect {abs([dict get $r offset_mean]) > $far} "offset mean [dict get $r offset_mean] past $far V, beyond what 4 draws of a latch meeting its rows give"
    }]

    # b. A net opened in the layout -> LVS fails.
    test fault_b_net_opened_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_open_net_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ lvs
        set r [results $::rundir @KIT@ lvs]
        expect {[spec::judge latch_lvs [dict get $r mismatches]] eq "miss"} "LVS to fail: $r"
    }]

    # c. A metal spacing cut -> both DRC decks fail.
    test fault_c_spacing_cut_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] latch_spacing_cut_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ drc
        set r [results $::rundir @KIT@ drc]
        expect {[spec::judge latch_drc_magic [dict get $r magic_errors]] eq "miss"} "Magic DRC to fail: $r"
        expect {[spec::judge latch_drc_klayout [dict get $r klayout_errors]] eq "miss"} "KLayout DRC to fail: $r"
    }]

    # d. The guard ring deleted, cut by a grid step, bridged only at a
    # corner, or a stretch of it laid in n-tap -> the ring check fails.
    foreach case {deleted gap corner ntap} {
        test fault_d_ring_${case}_$kit [string map [concat $K [list @CASE@ $case]] {
            set copy [design_copy [file join $::rundir design] latch_ring_@CASE@_@KIT@.patch]
            make_copy_ok $copy $::rundir KIT=@KIT@ ring
            set r [results $::rundir @KIT@ ring]
            expect {[spec::judge latch_ring [dict get $r open_gates]] eq "miss"} "ring check to fail: $r"
            expect {[dict get $r gates] == 11} "all 11 gates found: $r"
        }]
    }

    # e. outp and outn swapped at the pins -> the sense row fails at every corner.
    test fault_e_outputs_swapped_$kit [string map $K {
        # The device-side labels swap; the pins keep their names.
        set copy [design_copy [file join $::rundir design] latch_outputs_swapped_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ sim
        foreach c [spec::pvt_corners @KIT@] {
            set r [results $::rundir @KIT@ sim sch $c]
            expect {[spec::judge latch_sense [dict get $r sense]] eq "miss"} "sense row to fail at $c: $r"
        }
    }]

    # Extraction sanity (issue 5, d): the extracted netlists with every
    # capacitor removed, or each halved, fail the extraction gate.
    foreach {how scale} {removed 0 halved 0.5} {
        test fault_pex_caps_${how}_$kit -needs main [string map [concat $K [list @SCALE@ $scale]] {
            foreach d {netlist layout pex} {
                file mkdir [file join $::rundir @KIT@ latch]
                file copy -force [file join $::mainbuild @KIT@ latch $d] [file join $::rundir @KIT@ latch $d]
            }
            foreach f [glob [file join $::rundir @KIT@ latch pex * latch.spice]] {
                set out {}
                foreach line [split [flow::slurp $f] \n] {
                    if {[regexp -nocase {^(C\S+\s+\S+\s+\S+\s+)([0-9.eE+-]+)f(.*)$} $line -> head v tail]} {
                        if {@SCALE@ == 0} continue
                        set line "$head[expr {$v*@SCALE@}]f$tail"
                    }
                    lappend out $line
                }
                flow::spit $f [join $out \n]
            }
            exec tclsh [file join $t::top flow pexcheck.tcl] -kit @KIT@ -build $::rundir
            set r [results $::rundir @KIT@ pexcheck]
            expect {[spec::judge latch_pex_match [dict get $r cap_match]] eq "miss"} "the R+C/C-only match to fail: $r"
            if {@SCALE@ == 0} {
                expect {[spec::judge latch_pex_floor [dict get $r cap_floor]] eq "miss"} "the floor to fail: $r"
            }
        }]
    }
}

# Stale results (issue 5, b): after the layout changes, the LVS result
# made from the old layout is refused by the check, named stale. LVS runs
# on a copy of the design; then the open-net patch is applied to the same
# copy's layout script in place and only the layout is drawn again.
foreach kit [kits] {
    test fault_stale_lvs_refused_$kit [string map [list @KIT@ $kit] {
        set copy [design_copy [file join $::rundir design]]
        make_copy_ok $copy $::rundir KIT=@KIT@ lvs
        set ok [catch {exec tclsh [file join $copy flow check.tcl] -build $::rundir -rows latch_lvs -kit @KIT@} out]
        expect {[regexp {(?n)^PASS +latch_lvs +@KIT@} $out]} "a fresh LVS result passes:\n$out"
        design_patch $copy latch_open_net_@KIT@.patch
        make_copy_ok $copy $::rundir KIT=@KIT@ layout
        set rc [catch {exec tclsh [file join $copy flow check.tcl] -build $::rundir -rows latch_lvs -kit @KIT@} out]
        expect {$rc != 0} "the check to fail:\n$out"
        expect {[regexp {(?n)^FAIL +latch_lvs +@KIT@ .*stale} $out] && [regexp {(?n)^STALE .*lvs/results.tcl: .*latch.mag changed} $out]} \
            "the LVS result named stale:\n$out"
    }]
}

# A result that records no inputs (written by hand) is stale too.
test fault_stale_unrecorded {
    use_kit
    set f [flow::results_file $::rundir sky130 latch_ring layout -]
    file mkdir [file dirname $f]
    flow::spit $f "open_gates 0\ngates 11\n"
    expect {[flow::stale $f] ne ""} "a result without a record is stale"
}
