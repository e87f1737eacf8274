# Hand analysis: it runs on the schematic's sizes and prints every revised
# limit beside the figure first given, with its reason.

test hand_analysis_prints_revisions {
    make_ok $::rundir netlist
    set out [make_ok $::rundir hand]
    foreach row [dict keys $spec::rows] {
        if {[spec::get $row -given] eq ""} continue
        expect {[string first "revised: $row [spec::given_text $row] -> [spec::limit_text $row]" $out] >= 0} "$row revision printed:\n$out"
    }
    expect {[regexp {latch_offset_sigma\s+[0-9.]+ mV} $out]} "an offset estimate:\n$out"
}

# The energy revision rests on the hand-analysis floor at ff taking most of
# the 50 fJ first given: hold that claim to the printed estimate.
test hand_energy_floor_backs_revision {
    make_ok $::rundir netlist
    set out [make_ok $::rundir hand]
    expect {[regexp {(?n)^latch_energy\s+([0-9.]+) fJ .*\mff 1\.98 V} $out -> floor]} "an ff energy floor:\n$out"
    set given [expr {[dict get [spec::get latch_energy -given] -max]*1e15}]
    expect {$floor > 0.5*$given && $floor < $given} "floor $floor fJ is most of the $given fJ first given"
}
