# tests/run.tcl -- make test: every test of tests/test_*.tcl, spread over
# the machine's cores, one run folder a test under build/test/.
#   tclsh tests/run.tcl [-jobs N] [-only glob] [-root folder]
# The reference flows run first: job "main" (the latch's whole flow) and
# job "cmp" (the comparator's, short form); a test marked -needs main (or
# cmp, or both) starts once they have ended.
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

# The reference flows: the same make targets a designer runs, into one
# run folder (each block its own subfolder). main: the latch, whole flow.
# cmp: the comparator, whole flow in its short form: the benches' short
# form at every corner of the schematic and at the nominal corner of the
# extraction, a 4-run Monte Carlo on the schematic, the layout's gates and
# the extraction. The extraction's other corners and its Monte Carlo are
# judged on the committed datasheet (made by make signoff's full forms)
# while its design sources are unchanged: CI's 30 minutes on 2 cores.
set refs [dict create \
    main {latch {} "reference flow (make signoff, latch, both kits)"} \
    cmp  {comparator {FORM=short MCRUNS=4 MCRUNS_PEX=0 PEXCORNERS=nominal} "reference flow (comparator, short form, both kits)"}]
proc ref_job {ref} {
    global top mainbuild refs
    lassign [dict get $refs $ref] block vars
    # Both kits, one after the other (each spreads its ngspice runs over 2).
    set cmd {}
    foreach kit [kits] {
        lappend cmd "make -C '$top' --no-print-directory BUILD='$mainbuild' KIT=$kit BLOCK=$block JOBS=2 $vars signoff"
    }
    list $mainbuild $ref.log sh -c [join $cmd " && "]
}
set running [dict create]
set results [dict create]
set refdone [dict create]
proc start {name cmdspec} {
    global running
    lassign $cmdspec dir log
    file mkdir $dir
    dict set running $name [clock seconds]
    flow::spawn $dir $log [lrange $cmdspec 2 end] [list reap $name [file join $dir $log]]
}
proc reap {name logf ok} {
    global running results refdone refs
    set secs [expr {[clock seconds] - [dict get $running $name]}]
    dict unset running $name
    set log [expr {[file exists $logf] ? [string trimright [flow::slurp $logf]] : ""}]
    if {[dict exists $refs $name]} {
        dict set refdone $name $ok
        puts [format "%-5s %-34s %4ds  %s" [expr {$ok ? "ok" : "FAIL"}] [lindex [dict get $refs $name] 2] $secs $logf]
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

# The reference flows the selected tests need start first, in one
# emptied run folder.
set needed {}
foreach item $queue { foreach r [lindex $item 1] { if {$r ni $needed} { lappend needed $r } } }
if {[llength $needed]} {
    file delete -force $mainbuild
    file mkdir $mainbuild
    foreach r $needed {
        if {![dict exists $refs $r]} { error "a test needs an unknown reference flow $r" }
        start $r [ref_job $r]
    }
}
while {[llength $queue] || [dict size $running]} {
    set progressed 1
    while {$progressed && [dict size $running] < $opt(-jobs)} {
        set progressed 0
        foreach item $queue {
            lassign $item name needs f
            set waiting 0; set broken 0
            foreach r $needs {
                if {![dict exists $refdone $r]} { set waiting 1 } elseif {![dict get $refdone $r]} { set broken 1 }
            }
            if {$waiting} continue
            set queue [lsearch -all -inline -not -exact $queue $item]
            if {$broken} {
                dict set results $name fail
                puts [format "%-5s %-34s %4ds  %s" FAIL $name 0 "a reference flow it needs failed"]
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
dict for {r ok} $refdone { if {!$ok} { incr failed } }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
