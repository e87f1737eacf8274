# tests/run.tcl -- make test: every test of tests/test_*.tcl, spread over
# the machine's cores, one run folder a test under build/test/.
#   tclsh tests/run.tcl [-jobs N] [-only glob] [-root folder]
# The reference flows: job "main" (the latch's whole flow and its hand
# analysis), job "cmp" (the comparator's, short form), job "beh" (the
# behavioural converter's short forms) and job "cdac" (the C-DAC's, short
# form); a test marked -needs main (or cmp, beh, cdac, or more) starts
# once they have ended.
# -jobs N is the number of job slots (one core each): a reference flow
# takes one slot and runs its ngspice jobs one at a time in it
# (JOBS=1; N/4 slots and JOBS each from 8 slots up), a test takes one.
# Order: the longest first, by the measured durations of
# tests/durations.tcl (a reference flow counts its own duration plus its
# longest dependent test's); a test the table does not know counts as
# $unknown seconds. A test that needs no reference flow runs beside them.
# Each run writes the durations it measured to <root>/durations.tcl
# (the same form: copy it over tests/durations.tcl to refresh the order).
# The last line is "N passed, N failed".

set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tests lib.tcl]

array set opt [list -jobs [exec nproc] -only * -root [file join $top build test]]
array set opt $argv
set root [file normalize $opt(-root)]
set mainbuild [file join $root main]
set slots [expr {max(1, $opt(-jobs))}]
set refjobs [expr {max(1, $slots/4)}]

# Measured durations (seconds, 2 cores) and the order they give.
set durations [dict create]
set unknown 60
source [file join $top tests durations.tcl]
proc duration {name} {
    global durations unknown
    expr {[dict exists $durations $name] ? [dict get $durations $name] : $unknown}
}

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

# A selection that holds no test ran nothing: that is a failure, never a
# pass (a mistyped -only pattern, or test files that define nothing).
if {![llength $queue]} {
    puts "no test matches -only '$opt(-only)'"
    puts "0 passed, 1 failed"
    exit 1
}

# The reference flows: the same make targets a designer runs, into one
# run folder (each block its own subfolder), both kits one after the
# other, each with its ngspice runs spread over the slots the flow holds.
# main: the latch, whole flow, then its hand analysis (make hand), whose
# printed table each kit's hand-<kit>.txt in the run folder holds for
# the tests that read it.
# cmp: the comparator, whole flow in its short form: the benches' short
# form at every corner of the schematic and at the nominal corner of the
# extraction, a 4-run Monte Carlo on the schematic, the layout's gates and
# the extraction. The extraction's other corners and its Monte Carlo are
# judged on the committed datasheet (made by make signoff's full forms)
# while its design sources are unchanged: CI's 30 minutes on 2 cores.
# beh: the behavioural converter's short forms (short, under_short,
# slow_short, CAL=1 with the ideal calibration) on the kit's ideal
# parameter file (tests/cases/adc_beh_ideal_<kit>.tcl), and the ADC's
# hand analysis: the runs three tests read (the quantisation limit, the
# stretch forms, the behavioural datasheet), made once.
# cdac: the C-DAC, whole flow in its short form: its weights on the
# schematic and on the extraction at every corner (the converter's code
# density on them in its short form), a 4-run Monte Carlo (its 30-run rows
# judged on the committed datasheet), the layout's gates and the
# extraction.
set refs [dict create \
    main "reference flow (make signoff, latch, both kits)" \
    cmp  "reference flow (comparator, short form, both kits)" \
    beh  "reference flow (behavioural short forms, both kits)" \
    cdac "reference flow (C-DAC, short form, both kits)"]
proc ref_commands {ref kit} {
    global top mainbuild refjobs
    set mk "make -C '$top' --no-print-directory BUILD='$mainbuild' KIT=$kit JOBS=$refjobs"
    switch -- $ref {
        main {
            list "$mk BLOCK=latch signoff" "$mk BLOCK=latch hand > '[file join $mainbuild hand-$kit.txt]' 2>&1"
        }
        cmp {
            list "$mk BLOCK=comparator FORM=short MCRUNS=4 MCRUNS_PEX=0 PEXCORNERS=nominal signoff"
        }
        cdac {
            list "$mk BLOCK=cdac FORM=short MCRUNS=4 signoff"
        }
        beh {
            set v "BLOCK=adc PARAMS='[file join $top tests cases adc_beh_ideal_$kit.tcl]' CALMETHOD=ideal"
            set cmds [list "$mk $v hand"]
            foreach form {short under_short slow_short} { lappend cmds "$mk $v FORM=$form CAL=1 beh" }
            set cmds
        }
    }
}
proc ref_job {ref} {
    global mainbuild
    set cmd {}
    foreach kit [kits] { lappend cmd {*}[ref_commands $ref $kit] }
    list $mainbuild $ref.log sh -c [join $cmd " && "]
}
set running [dict create]
set busy 0
set results [dict create]
set refdone [dict create]
set measured [dict create]
proc start {name cmdspec weight} {
    global running busy
    lassign $cmdspec dir log
    file mkdir $dir
    dict set running $name [list [clock seconds] $weight]
    incr busy $weight
    flow::spawn $dir $log [lrange $cmdspec 2 end] [list reap $name [file join $dir $log]]
}
proc reap {name logf ok} {
    global running results refdone refs busy measured
    lassign [dict get $running $name] t0 weight
    set secs [expr {[clock seconds] - $t0}]
    dict unset running $name
    incr busy -$weight
    dict set measured $name $secs
    set log [expr {[file exists $logf] ? [string trimright [flow::slurp $logf]] : ""}]
    if {[dict exists $refs $name]} {
        dict set refdone $name $ok
        puts [format "%-5s %-34s %4ds  %s" [expr {$ok ? "ok" : "FAIL"}] [dict get $refs $name] $secs $logf]
        if {!$ok} { puts [string range $log end-2000 end] }
    } else {
        set last [lindex [split $log \n] end]
        set pass [expr {$ok && $last eq "PASS"}]
        dict set results $name [expr {$pass ? "pass" : "fail"}]
        puts [format "%-5s %-34s %4ds%s" [expr {$pass ? "ok" : "FAIL"}] $name $secs \
                  [expr {$pass ? "" : "  [string range $last 0 600]"}]]
    }
    flush stdout
    incr ::tick
}

# The reference flows the selected tests need, in one emptied run folder,
# as jobs of the queue: a reference flow's priority is its duration plus
# that of the longest test that waits for it, a test's its duration.
set needed {}
foreach item $queue { foreach r [lindex $item 1] { if {$r ni $needed} { lappend needed $r } } }
set prio [dict create]
foreach r $needed {
    if {![dict exists $refs $r]} { error "a test needs an unknown reference flow $r" }
    set longest 0
    foreach item $queue {
        if {$r in [lindex $item 1]} { set longest [expr {max($longest, [duration [lindex $item 0]])}] }
    }
    dict set prio $r [expr {[duration $r] + $longest}]
}
foreach item $queue { dict set prio [lindex $item 0] [duration [lindex $item 0]] }
set jobs {}
foreach r $needed { lappend jobs [list $r ref {}] }
foreach item $queue { lassign $item name needs f; lappend jobs [list $name $needs $f] }
set jobs [lsort -command {apply {{a b} {
    set d [expr {[dict get $::prio [lindex $b 0]] - [dict get $::prio [lindex $a 0]]}]
    expr {$d > 0 ? 1 : ($d < 0 ? -1 : [string compare [lindex $a 0] [lindex $b 0]])}
}}} $jobs]
if {[llength $needed]} {
    file delete -force $mainbuild
    file mkdir $mainbuild
}

while {[llength $jobs] || [dict size $running]} {
    set progressed 1
    while {$progressed && $busy < $slots} {
        set progressed 0
        foreach item $jobs {
            lassign $item name needs f
            if {$needs eq "ref"} {
                if {$busy + $refjobs > $slots && $busy > 0} continue
                set jobs [lsearch -all -inline -not -exact $jobs $item]
                start $name [ref_job $name] $refjobs
                set progressed 1
                break
            }
            set waiting 0; set broken 0
            foreach r $needs {
                if {![dict exists $refdone $r]} { set waiting 1 } elseif {![dict get $refdone $r]} { set broken 1 }
            }
            if {$waiting} continue
            set jobs [lsearch -all -inline -not -exact $jobs $item]
            if {$broken} {
                dict set results $name fail
                puts [format "%-5s %-34s %4ds  %s" FAIL $name 0 "a reference flow it needs failed"]
            } else {
                # Each test starts from an empty run folder (a second run
                # of make test must not see the first one's files).
                file delete -force [file join $root $name]
                start $name [list [file join $root $name] test.log tclsh [file join $top tests harness.tcl] $f $name [file join $root $name] $mainbuild] 1
            }
            set progressed 1
            break
        }
    }
    if {[dict size $running]} { vwait ::tick }
}

# The durations this run measured, in the form of tests/durations.tcl.
file mkdir $root
set lines [list "# tests/durations.tcl -- how long each job of make test took (seconds, wall)," \
               "# measured by tests/run.tcl -jobs $slots on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]: the order of the" \
               "# next runs (tests/run.tcl). A test missing here counts as \$unknown seconds." \
               "set durations \{"]
foreach {n s} [lsort -stride 2 -index 1 -integer -decreasing $measured] { lappend lines [format "    %-40s %4d" $n $s] }
lappend lines "\}"
flow::spit [file join $root durations.tcl] [join $lines \n]\n

set passed 0; set failed 0
dict for {n r} $results { if {$r eq "pass"} { incr passed } else { incr failed } }
dict for {r ok} $refdone { if {!$ok} { incr failed } }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
