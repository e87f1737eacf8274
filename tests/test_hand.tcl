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
