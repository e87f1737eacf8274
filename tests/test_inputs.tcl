# A check that cannot run fails (issue 13, item 4): each gate with its
# input removed or garbled, or a tool it calls missing or stopped part
# way, must fail, never pass on what is left. The gate scripts run
# unchanged; what a test damages is a copy in its own run folder (a
# layout, a report, a netlist, a result file, a parameter file), or the
# PATH its tools are found on: a folder of its own put first, holding a
# stand-in that runs the real tool and then damages what it wrote, or a
# PATH without the tool. The reference flow's outputs ($::mainbuild) are
# copied, never changed.

# Copy folders of the reference flow's latch run into this test's folder.
proc ref_copy {kit dirs} {
    set to [file join $::rundir $kit latch]
    file mkdir $to
    foreach d $dirs {
        set from [file join $::mainbuild $kit latch $d]
        if {![file isdirectory $from]} { error "the reference flow has no $from" }
        file delete -force [file join $to $d]
        file copy $from [file join $to $d]
    }
    return $to
}

# A stand-in for a tool in $::rundir/wrap (first on the PATH of test_path):
# a shell script that does `before` (shell; it may end the script), runs
# the real tool (found now) and then does `after` (shell, with $rc the
# real tool's exit code; it ends the script), but only when the arguments
# hold `match` (else it is the real tool).
proc wrapper {tool match after {before {}}} {
    set real [auto_execok $tool]
    if {$real eq ""} { error "no $tool on PATH to wrap" }
    set dir [file join $::rundir wrap]
    file mkdir $dir
    set f [file join $dir $tool]
    flow::spit $f [string map [list @REAL@ [lindex $real 0] @MATCH@ $match @AFTER@ $after @BEFORE@ $before] {#!/bin/sh
# A deliberate test fixture (tests/test_inputs.tcl), not a tool: the real
# one with damage done before or after it, or in its place.
real='@REAL@'
case "$*" in
    *'@MATCH@'*) ;;
    *) exec "$real" "$@" ;;
esac
@BEFORE@
"$real" "$@"
rc=$?
@AFTER@
}]
    file attributes $f -permissions 0755
    return $dir
}

# The PATH with the wrappers' folder first and without the tools in drop:
# each PATH folder holding one of them is replaced by a folder of links to
# everything else in it.
proc test_path {{drop {}}} {
    set out {}
    set wrap [file join $::rundir wrap]
    if {[file isdirectory $wrap]} { lappend out $wrap }
    set k 0
    foreach d [split $::env(PATH) :] {
        if {$d eq "" || ![file isdirectory $d]} continue
        set hit 0
        foreach t $drop { if {[file exists [file join $d $t]]} { set hit 1 } }
        if {!$hit} { lappend out $d; continue }
        set sh [file join $::rundir path[incr k]]
        file mkdir $sh
        foreach f [glob -nocomplain -directory $d *] {
            if {[file tail $f] in $drop} continue
            file link -symbolic [file join $sh [file tail $f]] $f
        }
        lappend out $sh
    }
    foreach t $drop {
        foreach d $out { if {[file exists [file join $d $t]]} { error "$t still on the test PATH in $d" } }
    }
    join $out :
}

# Run a flow script with the test PATH: {exit-code output}.
proc flow_run {path script args} {
    set rc [catch {exec -ignorestderr env PATH=$path [info nameofexecutable] [file join $t::top flow $script] {*}$args 2>@1} out]
    list $rc $out
}
# make with the test PATH, in this test's run folder: {exit-code output}.
proc make_path {path args} {
    set rc [catch {exec -ignorestderr env PATH=$path make -C $t::top --no-print-directory BUILD=$::rundir JOBS=1 {*}$args 2>@1} out]
    list $rc $out
}

# The flow's check on this run folder, some rows: {exit-code output}.
proc check_rows {kit rows} {
    set rc [catch {exec tclsh [file join $t::top flow check.tcl] -build $::rundir -kit $kit -rows $rows} out]
    list $rc $out
}

# Cut a file to the first frac of its bytes (a write stopped part way).
proc cut_file {f frac} {
    set fh [open $f rb]; set data [read $fh]; close $fh
    set fh [open $f wb]; puts -nonewline $fh [string range $data 0 [expr {int([string length $data] * $frac) - 1}]]; close $fh
}

# The DRC result of a run in this folder, and the check's verdict on it.
proc drc_judged {kit out} {
    set r [results $::rundir $kit drc]
    puts "drc results: [dict remove $r _inputs _from]"
    lassign [check_rows $kit latch_drc_klayout] rc chk
    expect {$rc != 0 && [regexp "(?n)^FAIL +latch_drc_klayout +$kit " $chk]} "the check to fail the KLayout DRC row:\n$chk"
    return $r
}

# ---- DRC ---------------------------------------------------------------------
# The kit's KLayout run damaged in three ways, on a copy of the reference
# flow's layout: a report missing (SKY130: the deck's one report removed
# after the run; SG13G2: the extra rules' part never runs, KLayout
# exiting 1 for it, so only the main tables' report is left), a report cut
# in half as a write stopped part way (SG13G2: the extra rules' part
# report, which run_drc.py then leaves out of its merge), and KLayout
# stopped part way (SKY130: the deck stopped by an error as it enters its
# BEOL section, leaving a report of the FEOL rules that reads clean;
# SG13G2: KLayout exits 1 after the main tables, so the extra rules never
# run). Each must leave klayout_errors "fail" and the check failing.
set drc_deck {sky130 sky130A_mr.drc sg13g2 ihp-sg13g2.drc}
set drc_extra {sky130 sky130A_mr.drc sg13g2 sg13g2_maximal.drc}
foreach kit [kits] {
    set K [list @KIT@ $kit @DECK@ [dict get $drc_deck $kit] @EXTRA@ [dict get $drc_extra $kit]]

    test input_drc_report_missing_$kit -needs main [string map $K {
        ref_copy @KIT@ layout
        if {"@KIT@" eq "sg13g2"} {
            wrapper klayout @EXTRA@ {exit $rc} {exit 1}
        } else {
            wrapper klayout @EXTRA@ {for a in "$@"; do case "$a" in report=*) rm -f "${a#report=}";; esac; done; exit $rc}
        }
        lassign [flow_run [test_path] drc.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [drc_judged @KIT@ $out]
        expect {[dict get $r klayout_errors] eq "fail"} "klayout_errors fail: $r"
    }]

    test input_drc_report_truncated_$kit -needs main [string map $K {
        ref_copy @KIT@ layout
        wrapper klayout @EXTRA@ {for a in "$@"; do case "$a" in report=*) f="${a#report=}"; n=$(wc -c < "$f"); head -c $((n / 2)) "$f" > "$f.cut"; mv "$f.cut" "$f";; esac; done; exit $rc}
        lassign [flow_run [test_path] drc.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [drc_judged @KIT@ $out]
        expect {[dict get $r klayout_errors] eq "fail"} "klayout_errors fail: $r"
    }]

    test input_drc_klayout_stopped_$kit -needs main [string map $K {
        ref_copy @KIT@ layout
        if {"@KIT@" eq "sky130"} {
            # The kit's deck, copied here with an error raised where it
            # enters its BEOL section; the stand-in runs the copy.
            use_kit @KIT@
            set deck [file join $::rundir stopped.drc]
            set text [flow::slurp [kit::get klayout_drc]]
            set stopped [regsub {(?n)^(log\("BEOL section"\))} $text "raise \"deliberate test stop\"\n\\1"]
            expect {$stopped ne $text} "the BEOL section's start found in the deck"
            flow::spit $deck $stopped
            wrapper klayout @DECK@ {exit $rc} [string map [list @D@ $deck] {i=0; for a in "$@"; do i=$((i+1)); if [ "$prev" = "-r" ]; then a='@D@'; fi; set -- "$@" "$a"; prev="$a"; done; shift $i}]
        } else {
            wrapper klayout @DECK@ {exit 1}
        }
        lassign [flow_run [test_path] drc.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [drc_judged @KIT@ $out]
        expect {[dict get $r klayout_errors] eq "fail"} "klayout_errors fail: $r"
    }]

    # Magic on a layout file cut before its labels (a write stopped part
    # way): Magic reads what is there and says so; its count is no answer.
    # KLayout is not under test here: its stand-in exits 1 at once.
    test input_drc_magic_layout_truncated_$kit -needs main [string map $K {
        set lay [file join [ref_copy @KIT@ layout] layout latch.mag]
        set text [flow::slurp $lay]
        set at [string first "<< labels >>" $text]
        expect {$at > 0} "a labels section in the layout"
        flow::spit $lay [string range $text 0 [expr {$at + 40}]]
        wrapper klayout @DECK@ {exit 1} {exit 1}
        lassign [flow_run [test_path] drc.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [results $::rundir @KIT@ drc]
        expect {[dict get $r magic_errors] eq "fail"} "magic_errors fail on a cut layout: $r"
        expect {[regexp {format error} $out]} "Magic's complaint named:\n$out"
    }]
}

# ---- LVS (flow/lvs.tcl read only) ----------------------------------------
# netgen's text report removed after the run, or its JSON report cut in
# half: the LVS row must fail (the step leaves mismatches > 0, or no
# result at all).
foreach kit [kits] {
    set K [list @KIT@ $kit]
    foreach {how after} {
        report_missing {rm -f report.txt; exit $rc}
        json_garbled   {n=$(wc -c < report.json); head -c $((n / 2)) report.json > report.cut; mv report.cut report.json; exit $rc}
    } {
        test input_lvs_${how}_$kit -needs main [string map [concat $K [list @AFTER@ $after]] {
            ref_copy @KIT@ {layout netlist}
            wrapper netgen lvs {@AFTER@}
            lassign [flow_run [test_path] lvs.tcl -kit @KIT@ -build $::rundir] rc out
            puts $out
            set f [file join $::rundir @KIT@ latch lvs results.tcl]
            set r [flow::read_results $f]
            puts "exit $rc, results: [dict remove $r _inputs _from]"
            expect {$rc != 0 || ([dict exists $r mismatches] && [spec::judge latch_lvs [dict get $r mismatches]] eq "miss")} "the LVS step to fail or its row to miss: $r"
            lassign [check_rows @KIT@ latch_lvs] rc chk
            expect {$rc != 0 && [regexp "(?n)^FAIL +latch_lvs +@KIT@ " $chk]} "the check to fail the LVS row:\n$chk"
        }]
    }
}

# ---- guard ring --------------------------------------------------------------
# The layout removed, or cut before its labels' end (Magic reads a part).
foreach kit [kits] {
    set K [list @KIT@ $kit]
    test input_ring_layout_missing_$kit -needs main [string map $K {
        ref_copy @KIT@ {layout netlist}
        file delete [file join $::rundir @KIT@ latch layout latch.mag]
        lassign [flow_run $::env(PATH) ring.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [results $::rundir @KIT@ ring]
        expect {$rc != 0 && [dict get $r open_gates] eq "fail"} "the ring check to fail: exit $rc, $r"
        lassign [check_rows @KIT@ latch_ring] rc chk
        expect {$rc != 0 && [regexp "(?n)^FAIL +latch_ring +@KIT@ " $chk]} "the check to fail the ring row:\n$chk"
    }]
    test input_ring_layout_truncated_$kit -needs main [string map $K {
        set lay [file join [ref_copy @KIT@ {layout netlist}] layout latch.mag]
        set text [flow::slurp $lay]
        # Cut inside the paint: after the first rectangle of the last
        # paint section before the labels.
        set at [string first "<< labels >>" $text]
        set cut [string last "\nrect " $text $at]
        expect {$cut > 0} "paint before the labels"
        flow::spit $lay [string range $text 0 [expr {[string last "<< " $text $cut] + 200}]]
        lassign [flow_run $::env(PATH) ring.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [flow::read_results [file join $::rundir @KIT@ latch ring results.tcl]]
        expect {$rc != 0 && (![dict exists $r open_gates] || [dict get $r open_gates] eq "fail")} "the ring check to fail on a cut layout: exit $rc, $r"
    }]
}

# ---- extraction sanity -------------------------------------------------------
# The R+C netlist of one corner removed, or one capacitor's value garbled
# (its last digit a letter l: 0.0413f becomes 0.041lf, a line that the
# old reading took for no capacitor at all).
foreach kit [kits] {
    set K [list @KIT@ $kit]
    test input_pexcheck_netlist_missing_$kit -needs main [string map $K {
        set base [ref_copy @KIT@ {netlist layout pex}]
        set f [lindex [lsort [glob [file join $base pex * latch.spice]]] 0]
        file delete $f
        lassign [flow_run $::env(PATH) pexcheck.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [results $::rundir @KIT@ pexcheck]
        expect {$rc != 0 && [dict get $r cap_match] eq "fail" && [dict get $r cap_floor] eq "fail"} "pexcheck to fail without $f: exit $rc, $r"
    }]
    test input_pexcheck_netlist_garbled_$kit -needs main [string map $K {
        set base [ref_copy @KIT@ {netlist layout pex}]
        set f [lindex [lsort [glob [file join $base pex * latch.spice]]] 0]
        set text [flow::slurp $f]
        expect {[regexp -line -indices {^C\S+\s+\S+\s+\S+\s+0\.\d*(\d)f} $text -> at]} "a capacitor below 1 fF in $f"
        set i [lindex $at 0]
        flow::spit $f [string replace $text $i $i l]
        lassign [flow_run $::env(PATH) pexcheck.tcl -kit @KIT@ -build $::rundir] rc out
        puts $out
        set r [flow::read_results [file join $::rundir @KIT@ latch pexcheck results.tcl]]
        expect {$rc != 0} "pexcheck to fail on a capacitor it cannot read: exit $rc, $r"
        expect {![dict exists $r cap_match] || ![string is double -strict [dict get $r cap_match]]} "no figure from it: $r"
    }]
}

# ---- the spec check ----------------------------------------------------------
# A run folder holding only the latch's LVS: the comparator's Monte Carlo
# rows have no result file, so they are unmeasured (FAIL), never judged on
# the committed datasheet.
test input_check_result_missing -needs main {
    ref_copy sky130 {layout netlist lvs}
    foreach row {cmp_offset_sigma cmp_trim_cover} {
        lassign [check_rows sky130 $row] rc out
        puts $out
        expect {$rc != 0 && [regexp "(?n)^FAIL +$row +sky130 +unmeasured" $out]} "$row unmeasured without a result file:\n$out"
    }
    lassign [check_rows sky130 latch_lvs] rc out
    expect {$rc == 0 && [regexp {(?n)^PASS +latch_lvs +sky130 } $out]} "the LVS row that is there passes:\n$out"
}

# Result files garbled: a figure that is not a number, a file that is not
# "key value" lines; then (input_check_runs_garbled) a Monte Carlo result
# whose count of runs is not a number (which a string comparison would
# take for 30 or more), and the skipped mark with another value. Each is
# fresh (its inputs recorded), so only the garbling can fail it.
test input_check_figure_garbled {
    use_kit sky130
    set flow::opt [dict create kit sky130 block latch build $::rundir]
    flow::inputs {}
    set lvs [flow::results_file $::rundir sky130 latch_lvs layout -]
    file mkdir [file dirname $lvs]
    flow::write_results $lvs [dict create mismatches 0 unique 1]
    lassign [check_rows sky130 latch_lvs] rc out
    expect {$rc == 0} "a fresh clean LVS result passes:\n$out"
    flow::write_results $lvs [dict create mismatches zero unique 1]
    lassign [check_rows sky130 latch_lvs] rc out
    puts $out
    expect {$rc != 0 && [regexp {(?n)^FAIL +latch_lvs +sky130 } $out]} "a figure that is no number fails:\n$out"
    flow::spit $lvs "mismatches \{0\nunique 1\n"
    lassign [check_rows sky130 latch_lvs] rc out
    puts $out
    expect {$rc != 0 && [regexp {(?n)^FAIL +latch_lvs +sky130 } $out] && [regexp {(?n)^BAD .*lvs/results.tcl} $out]} "a file that is not result lines fails:\n$out"
}
# The comparator's Monte Carlo, a short run whose count of runs is
# garbled: not a shorter form, not 30 runs either; a skip mark that is
# not 1.
test input_check_runs_garbled {
    use_kit sky130
    set flow::opt [dict create kit sky130 block comparator build $::rundir]
    flow::inputs {}
    foreach view {sch pex} {
        set f [file join $::rundir sky130 comparator mc $view ramp n4 results.tcl]
        file mkdir [file dirname $f]
        flow::write_results $f [dict create offset_sigma 1.0 trim_cover 9.0 runs four]
    }
    lassign [check_rows sky130 cmp_offset_sigma] rc out
    puts $out
    expect {$rc != 0 && [regexp {(?n)^FAIL +cmp_offset_sigma +sky130 } $out] && [regexp {(?n)^BAD .*n4/results.tcl: .*count of runs} $out]} "runs 'four' fails:\n$out"
    foreach view {sch pex} {
        flow::write_results [file join $::rundir sky130 comparator mc $view ramp n4 results.tcl] [dict create runs 4 skipped yes]
    }
    lassign [check_rows sky130 cmp_offset_sigma] rc out
    puts $out
    expect {$rc != 0 && [regexp {(?n)^BAD .*skipped is 'yes'} $out]} "skipped 'yes' fails:\n$out"
}

# ---- synthesis and static timing ----------------------------------------------
# OpenSTA, or Yosys, missing from PATH: make synth fails and leaves no
# result; OpenSTA that prints its end marker and no slack: the same.
foreach kit [kits] {
    set K [list @KIT@ $kit]
    test input_synth_sta_missing_$kit [string map $K {
        lassign [make_path [test_path sta] KIT=@KIT@ BLOCK=adc synth] rc out
        puts $out
        expect {$rc != 0} "make synth to fail without sta:\n$out"
        expect {![file exists [file join $::rundir @KIT@ adc synth results.tcl]]} "no synth result without static timing"
        expect {[regexp {no OpenSTA} $out]} "the missing tool named:\n$out"
    }]
}
test input_synth_yosys_missing_sky130 {
    lassign [make_path [test_path yosys] KIT=sky130 BLOCK=adc synth] rc out
    puts $out
    expect {$rc != 0 && ![file exists [file join $::rundir sky130 adc synth results.tcl]]} "make synth to fail without yosys:\n$out"
    expect {[regexp {no Yosys} $out]} "the missing tool named:\n$out"
}
test input_synth_sta_garbled_sky130 {
    wrapper sta -exit {exit $rc} {echo STA-DONE; exit 0}
    lassign [make_path [test_path] KIT=sky130 BLOCK=adc synth] rc out
    puts $out
    expect {$rc != 0 && ![file exists [file join $::rundir sky130 adc synth results.tcl]]} "make synth to fail on a report without slacks:\n$out"
}

# ---- the behavioural benches ---------------------------------------------------
# The parameter file missing, or garbled two ways (a weight that is not a
# number; a key given twice, the second line a different value): make
# beh, density, carry and behmc must each fail, on the short forms.
proc beh_targets {} { list {beh FORM=short} {density FORM=short} {carry FORM=short} {behmc RUNS=2} }
test input_beh_params_missing_sky130 {
    foreach t [beh_targets] {
        lassign [make_path $::env(PATH) KIT=sky130 BLOCK=adc PARAMS=[file join $::rundir nosuch.tcl] {*}[lrange $t 1 end] [lindex $t 0]] rc out
        puts "[lindex $t 0]: exit $rc: [string range $out end-300 end]"
        expect {$rc != 0 && [regexp {no parameter file} $out]} "make [lindex $t 0] to fail without its parameter file:\n$out"
    }
}
test input_beh_params_garbled_sky130 {
    set text [flow::slurp [file join $t::top tests cases adc_beh_ideal_sky130.tcl]]
    set word [string map [list "weights \{2048 1024 512" "weights \{2048 lO24 512"] $text]
    set twice "$text\noffset 0.4\n"
    expect {$word ne $text} "a weight garbled"
    foreach {name garbled why} [list word $word {not a number} twice $twice {twice}] {
        set f [file join $::rundir $name.tcl]
        flow::spit $f $garbled
        foreach t [beh_targets] {
            lassign [make_path $::env(PATH) KIT=sky130 BLOCK=adc PARAMS=$f {*}[lrange $t 1 end] [lindex $t 0]] rc out
            puts "$name, [lindex $t 0]: exit $rc: [string range $out end-300 end]"
            expect {$rc != 0 && [regexp $why $out]} "make [lindex $t 0] to refuse the $name parameter file:\n$out"
        }
    }
}
# The bench's logs damaged after ngspice ran: a line of another form in
# the SAR's raw log (the N conversions still there), or the sampling
# instants' measurements gone from ngspice's output.
foreach {how after} {
    raw_line {echo "garbled line here" >> sar_raw.txt; exit $rc}
    meas_gone {exit $rc}
} {
    test input_beh_log_${how}_sky130 [string map [list @AFTER@ $after @HOW@ $how] {
        if {"@HOW@" eq "meas_gone"} {
            wrapper ngspice beh.cir {exit $rc} {"$real" "$@" | grep -v '^tsample_'; exit 0}
        } else {
            wrapper ngspice beh.cir {@AFTER@}
        }
        lassign [make_path [test_path] KIT=sky130 BLOCK=adc PARAMS=[file join $t::top tests cases adc_beh_ideal_sky130.tcl] FORM=short beh] rc out
        puts [string range $out end-600 end]
        expect {$rc != 0 && ![file exists [file join $::rundir sky130 adc beh short results.tcl]]} "make beh to fail on a damaged log:\n$out"
    }]
}
