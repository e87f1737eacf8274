# The test runner itself: a selection that runs no test fails, and a test
# whose body fails is counted as failed.

test runner_empty_selection_fails {
    set rc [catch {exec tclsh [file join $t::top tests run.tcl] -jobs 1 -only no_such_test_* -root [file join $::rundir r] 2>@1} out]
    expect {$rc == 1} "the runner to exit 1 on an empty selection:\n$out"
    # Tcl adds its own line after the output of a command that exited 1.
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    expect {[lindex $lines end] eq "0 passed, 1 failed"} "the last line to count a failure:\n$out"
}

# How faults are planted (tests/lib.tcl design_copy, design_patch): a patch
# without its first line saying it is a deliberate test bug, one that does
# not apply exactly, one applied twice, and a target folder that holds the
# design are each refused; a good patch changes the copy only.
test runner_patch_refusals {
    set good [file join $t::top tests cases sar_cal_swap.patch]
    set text [flow::slurp $good]
    set nohead [file join $::rundir nohead.patch]
    flow::spit $nohead [regsub -nocase {deliberate test bug} $text {test change}]
    set stale [file join $::rundir stale.patch]
    flow::spit $stale [string map {"if (ci == j)" "if (ci == k)"} $text]
    expect {$stale ne $good} "a stale copy"
    foreach {what args} [list "no header" [list $nohead] "does not apply" [list $stale] "applied twice" [list $good $good]] {
        set rc [catch {design_copy [file join $::rundir c] {*}$args} err]
        expect {$rc == 1} "$what refused"
        puts "$what: [lindex [split $err \n] 0]"
    }
    set rc [catch {design_copy [file dirname $t::top]} err]
    expect {$rc == 1 && [string match "*holds the design*" $err]} "a folder holding the design refused: $err"
    set c [design_copy [file join $::rundir c] $good]
    expect {[flow::slurp [file join $c rtl sar.v]] ne [flow::slurp [file join $t::top rtl sar.v]]} "the copy patched"
    expect {![catch {exec git -C $t::top diff --quiet -- rtl/sar.v}] || ![file isdirectory [file join $t::top .git]]} "the design itself unchanged"
}
