# Kit adapter: unknown or missing kits are refused with "nokit"; no kit
# path is typed outside kits/.

test kit_unknown_make {
    lassign [make_run $::rundir KIT=nokit drc] rc out
    expect {$rc != 0} "make KIT=nokit drc to fail"
    expect {[string match *nokit* $out]} "'nokit' in: $out"
}

test kit_unknown_flow {
    set rc [catch {exec tclsh [file join $t::top flow sim.tcl] -kit nokit -build $::rundir 2>@1} out]
    expect {$rc != 0} "flow/sim.tcl -kit nokit to fail"
    expect {[string match *nokit* $out]} "'nokit' in: $out"
}

test kit_missing_install {
    set env_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::rundir no-such-pdk]
    set rc [catch {exec tclsh [file join $t::top flow netlist.tcl] -kit sky130 -build $::rundir 2>@1} out]
    set ::env(PDK_ROOT) $env_root
    expect {$rc != 0} "a missing kit install to fail"
    expect {[string match *nokit* $out]} "'nokit' in: $out"
}

test kit_paths_only_in_adapter {
    set files [exec git -C $t::top ls-files]
    set bad {}
    foreach f $files {
        # The adapter itself, this test (which names the patterns) and pictures.
        if {[string match kits/* $f] || $f eq "tests/test_kit.tcl" || [string match *.png $f]
            || [string match reports/*.md $f] || $f eq "README.md"} continue
        set text [flow::slurp [file join $t::top $f]]
        foreach pat {/opt/pdk sky130A/libs libs.tech sky130A.magicrc sky130.lib.spice ihp-sg13g2/libs
                     ihp-sg13g2.magicrc ihp-sg13g2_setup cornerMOSlv.lib} {
            if {[string first $pat $text] >= 0} { lappend bad "$f: $pat" }
        }
    }
    expect {[llength $bad] == 0} "no kit path outside kits/: $bad"
}
