# The reference flow on both kits: every latch row met (schematic and
# extracted, all corners, MC), the brief's ADC rows on the unmet list, seeds
# repeatable, and the committed datasheets made from these very figures.

test flow_spec_check -needs {main cmp cdac} {
    set rc [catch {exec tclsh [file join $t::top flow check.tcl] -build $::mainbuild} out]
    puts $out
    expect {$rc == 0} "the spec check to pass:\n$out"
    foreach kit [kits] {
        # Every latch row met, but one on the unmet list: missed and listed.
        foreach row [spec::rows [list -block latch -kits $kit]] {
            if {[spec::is_unmet $row $kit]} {
                expect {[regexp "(?n)^UNMET +$row +$kit +missed " $out]} "$row missed and listed on $kit"
            } else {
                expect {[regexp "(?n)^PASS +$row +$kit +met " $out]} "$row met on $kit"
            }
        }
    }
    expect {![regexp {(?n)^STALE} $out]} "no stale result"
}

foreach kit [kits] {
    set K [list @KIT@ $kit]
    test flow_ring_finds_every_gate_$kit -needs main [string map $K {
        set r [results $::mainbuild @KIT@ ring]
        expect {[dict get $r gates] == 11 && [dict get $r open_gates] == 0} "11 gates, all enclosed: $r"
    }]

    # Sample i is seed mc_seed + i whatever the split over workers: the
    # first 4 samples again on 3 workers ({0} {1} {2 3}: samples 1 and 2
    # first in a worker, 3 second), against the reference flow's 30-run
    # Monte Carlo (one worker in CI, two from 8 job slots up: samples 1 to
    # 3 behind sample 0 in the first), the same offsets to the last digit.
    test flow_mc_seeds_repeatable_$kit -needs main [string map $K {
        file mkdir [file join $::rundir @KIT@ latch]
        file copy [file join $::mainbuild @KIT@ latch netlist] [file join $::rundir @KIT@ latch netlist]
        exec tclsh [file join $t::top flow mc.tcl] -kit @KIT@ -build $::rundir -view sch -runs 4 -jobs 3
        set a [flow::read_results [file join $::mainbuild @KIT@ latch mc sch ramp n30 samples.tcl]]
        set b [flow::read_results [file join $::rundir @KIT@ latch mc sch ramp n4 samples.tcl]]
        expect {[lsort -integer [dict keys $b]] eq {0 1 2 3}} "samples 0 to 3: $b"
        dict for {s v} $b {
            expect {[dict exists $a $s] && [dict get $a $s] eq $v} "sample $s: $v on 3 workers, [expr {[dict exists $a $s] ? [dict get $a $s] : "none"}] in the reference flow"
        }
    }]

    test flow_datasheet_current_$kit -needs main [string map $K {
        exec tclsh [file join $t::top flow datasheet.tcl] -kit @KIT@ -build $::mainbuild -out $::rundir -png 0
        set strip {{text} { regsub {(?s)<!-- mc300 -->.*<!-- /mc300 -->} $text {} }}
        set made [apply $strip [flow::slurp [file join $::rundir latch-@KIT@.md]]]
        set kept [apply $strip [flow::slurp [file join $t::top reports latch-@KIT@.md]]]
        if {$made ne $kept} {
            set ml [split $made \n]; set kl [split $kept \n]
            for {set i 0} {$i < max([llength $ml],[llength $kl])} {incr i} {
                if {[lindex $ml $i] ne [lindex $kl $i]} { error "datasheet differs at line [expr {$i+1}]:\n made: [lindex $ml $i]\n kept: [lindex $kl $i]" }
            }
        }
    }]
}

# Issue 5, c: each test starts from an empty run folder, so make test can
# run twice in one clone. The probe passes only in an empty folder; the
# check plants a file in the probe's folder and runs the runner on it.
test run_folder_probe {
    set left [lsearch -all -inline -not -exact [glob -nocomplain -tails -directory $::rundir *] test.log]
    expect {[llength $left] == 0} "an empty run folder, found: $left"
}
test run_folder_emptied {
    set root [file join $::rundir inner]
    file mkdir [file join $root run_folder_probe]
    flow::spit [file join $root run_folder_probe left_over.txt] "from an earlier run\n"
    set rc [catch {exec tclsh [file join $t::top tests run.tcl] -only run_folder_probe -jobs 1 -root $root} out]
    expect {$rc == 0 && [regexp {(?n)^1 passed, 0 failed$} $out]} "the probe ran in an emptied folder:\n$out"
}

# Every committed datasheet names the design sources its figures were made
# from (schematics, layout scripts, the block's bench, kit adapter, corner
# table) with their md5: a datasheet made from other sources than the
# files as they are is refused (re-run make datasheet).
foreach block {latch comparator} {
    foreach kit [kits] {
        test datasheet_sources_current_${block}_$kit [string map [list @KIT@ $kit @BLOCK@ $block] {
            source [file join $t::top flow check.tcl]
            set src [check::datasheet_sources [flow::slurp [file join $t::top reports @BLOCK@-@KIT@.md]]]
            set rels [dict keys $src]
            dict for {rel sum} $src {
                expect {[flow::md5 [file join $t::top $rel]] eq $sum} "reports/@BLOCK@-@KIT@.md made from another $rel than the one committed: re-run make datasheet KIT=@KIT@ BLOCK=@BLOCK@"
            }
            foreach want [list xschem/@KIT@/@BLOCK@.sch layout/@KIT@/@BLOCK@.tcl kits/@KIT@.tcl spec/corners.tcl] {
                expect {$want in $rels} "the datasheet names its source $want (has: $rels)"
            }
            expect {[llength [lsearch -all $rels benches/@BLOCK@/*]] > 0} "the datasheet names its bench files"
        }]
    }
}

# The committed comparator datasheets (the full forms: trim codes -16..15,
# the 30-run Monte Carlo, made by make datasheet) show every comparator row
# met on both views at every corner: CI's short form cannot estimate a
# spread over 30 runs, so it holds the full form's verdicts, made from the
# current sources (datasheet_sources_current_*), to the table.
foreach kit [kits] {
    test datasheet_comparator_rows_met_$kit [string map [list @KIT@ $kit] {
        set md [flow::slurp [file join $t::top reports comparator-@KIT@.md]]
        foreach row [spec::rows [list -block comparator -kits @KIT@]] {
            if {[spec::get $row -kind] ne "binding" || [spec::get $row -corners] eq "none" || [spec::is_unmet $row @KIT@]} continue
            expect {[regexp "(?n)^\\| $row \\|.*\\| PASS \\|$" $md]} "$row met in reports/comparator-@KIT@.md"
        }
    }]
}
