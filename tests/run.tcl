# tests/run.tcl -- make test: every test of tests/test_*.tcl, spread over
# the machine's cores, one run folder a test under build/test/.
#   tclsh tests/run.tcl [-jobs N] [-only glob] [-root folder]
# The reference flow (the whole flow of the default block and kit) runs
# first as job "main"; tests marked -needs main start once it has ended.
# The last line is "N passed, N failed".

set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tests lib.tcl]

array set opt [list -jobs [exec nproc] -only * -root [file join $top build test]]
array set opt $argv
set root [file normalize $opt(-root)]
set mainbuild [file join $root main]

# Collect the tests of every file.
set queue {}
foreach f [lsort [glob -directory [file join $top tests] test_*.tcl]] {
    set t::tests {}
    source $f
    foreach tdef $t::tests {
        lassign $tdef name needs
        if {![string match $opt(-only) $name]} continue
        lappend queue [list $name $needs $f]
    }
}

# The reference flow: the same make targets a designer runs.
proc main_job {} {
    global top mainbuild
    file delete -force $mainbuild
    file mkdir $mainbuild
    # Both kits, one after the other (each spreads its ngspice runs over 2).
    set cmd {}
    foreach kit [kits] {
        lappend cmd "make -C '$top' --no-print-directory BUILD='$mainbuild' KIT=$kit JOBS=2 signoff"
    }
    list $mainbuild flow.log sh -c [join $cmd " && "]
}

set running [dict create]
set results [dict create]
set maindone 0
set mainok 0
proc start {name cmdspec} {
    global running
    lassign $cmdspec dir log
    file mkdir $dir
    dict set running $name [clock seconds]
    flow::spawn $dir $log [lrange $cmdspec 2 end] [list reap $name [file join $dir $log]]
}
proc reap {name logf ok} {
    global running results maindone mainok
    set secs [expr {[clock seconds] - [dict get $running $name]}]
    dict unset running $name
    set log [expr {[file exists $logf] ? [string trimright [flow::slurp $logf]] : ""}]
    if {$name eq "main"} {
        set maindone 1; set mainok $ok
        puts [format "%-5s %-34s %4ds  %s" [expr {$ok ? "ok" : "FAIL"}] "reference flow (make signoff, both kits)" $secs $logf]
        if {!$ok} { puts [string range $log end-2000 end] }
    } else {
        set last [lindex [split $log \n] end]
        set pass [expr {$ok && $last eq "PASS"}]
        dict set results $name [expr {$pass ? "pass" : "fail"}]
        puts [format "%-5s %-34s %4ds%s" [expr {$pass ? "ok" : "FAIL"}] $name $secs \
                  [expr {$pass ? "" : "  [string range $last 0 600]"}]]
    }
    incr ::tick
}

set needmain [expr {[llength [lsearch -all -index 1 $queue main]] > 0}]
if {$needmain} { start main [main_job] }
while {[llength $queue] || [dict size $running]} {
    set progressed 1
    while {$progressed && [dict size $running] < $opt(-jobs)} {
        set progressed 0
        foreach item $queue {
            lassign $item name needs f
            if {$needs eq "main" && !$maindone} continue
            set queue [lsearch -all -inline -not -exact $queue $item]
            if {$needs eq "main" && !$mainok} {
                dict set results $name fail
                puts [format "%-5s %-34s %4ds  %s" FAIL $name 0 "the reference flow failed"]
            } else {
                # Each test starts from an empty run folder (a second run
                # of make test must not see the first one's files).
                file delete -force [file join $root $name]
                start $name [list [file join $root $name] test.log tclsh [file join $top tests harness.tcl] $f $name [file join $root $name] $mainbuild]
            }
            set progressed 1
            break
        }
    }
    if {[dict size $running]} { vwait ::tick }
}

set passed 0; set failed 0
dict for {n r} $results { if {$r eq "pass"} { incr passed } else { incr failed } }
if {$needmain && !$mainok} { incr failed }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
