# The test runner itself: a selection that runs no test fails, and a test
# whose body fails is counted as failed.

test runner_empty_selection_fails {
    set rc [catch {exec tclsh [file join $t::top tests run.tcl] -jobs 1 -only no_such_test_* -root [file join $::rundir r] 2>@1} out]
    expect {$rc == 1} "the runner to exit 1 on an empty selection:\n$out"
    # Tcl adds its own line after the output of a command that exited 1.
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    expect {[lindex $lines end] eq "0 passed, 1 failed"} "the last line to count a failure:\n$out"
}
