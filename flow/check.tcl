# flow/check.tcl -- every row of the spec against what was measured.
#   tclsh flow/check.tcl [-build dir] [-rows {name ...}] [-kit k]
#   tclsh flow/check.tcl -unmet 1      print the unmet list only
# A binding row that is not met fails, unless it stands in the unmet list
# (spec/unmet.tcl); a listed row that is met fails too, until it is taken
# off. Stretch rows are printed and gate nothing. A whole check (no -rows)
# also holds the blocks, cells, views and planted faults of spec/blocks.tcl
# against the tree: each is built or listed, never both. Exit 1 on any
# failure.

source [file join [file dirname [info script]] lib.tcl]
namespace eval check {
    variable stale {}
    # Result files that cannot be judged (unreadable, no count of runs).
    variable bad {}
    # Where the committed datasheets are (check::datasheet_point).
    variable reports [file join $flow::top reports]
}

# One record a (row kit view corner): the value and its judgement; a value
# never written, or a result file that is not there, is "none" (not
# measured: never a figure from elsewhere).
proc check::points {build row kit} {
    set out {}
    foreach p [flow::row_points $row $kit] {
        lassign $p view corner
        set file [flow::results_file $build $kit $row $view $corner]
        lassign [check::point $row $kit $view $corner $file] v j why
        if {$why ne ""} {
            if {$v eq "stale"} { variable stale; dict set stale $file $why } else { variable bad; dict set bad $file $why }
        }
        lappend out [list $view $corner $v $j]
    }
    return $out
}

# One point: {value judgement why}, why a reason to print beside the
# table ("" for none). The datasheet stands in only for a result file that
# says it holds a shorter form (check::short_form).
proc check::point {row kit view corner file} {
    if {![file isfile $file]} { return [list none none ""] }
    if {[catch {flow::read_results $file} r]} { return [list unreadable miss "not a result file: $r"] }
    set fig [spec::get $row -figure]
    set v [expr {[dict exists $r $fig] ? [dict get $r $fig] : "none"}]
    lassign [check::short_form $row $r] short bad
    if {$bad ne ""} { return [list bad miss $bad] }
    # A figure the run failed to make (not a number) is judged as it is:
    # a shorter run that failed is no reason to read the datasheet.
    if {$short && ($v eq "none" || [string is double -strict $v])} {
        lassign [check::datasheet_point $row $kit $view $corner] v why
        if {$v eq "stale"} { return [list stale miss $why] }
        return [list $v [expr {$v eq "none" ? "none" : [spec::judge $row $v]}] ""]
    }
    if {$v eq "none"} { return [list none none ""] }
    # A figure made from files that have changed since is not judged.
    set why [flow::stale $file]
    if {$why ne ""} { return [list stale miss $why] }
    list $v [spec::judge $row $v] ""
}

# Whether a result holds a shorter form than the row is judged on: {short
# bad}. short is 1 for a result that names its short form (form short or
# *_short, for a row over a bench's whole sweep), a skipped corner
# (skipped 1: flow/sim.tcl -corners, flow/mc.tcl -runs 0) or fewer runs
# than the row's -minruns; bad says why a result cannot be judged (a
# Monte Carlo row's result without a count of runs, an unknown form).
proc check::short_form {row r} {
    set short 0
    if {[dict exists $r skipped]} {
        if {[dict get $r skipped] ne "1"} { return [list 0 "skipped is '[dict get $r skipped]', not 1"] }
        set short 1
    }
    if {[spec::get $row -fullform] ne "" && [dict exists $r form]} {
        set form [dict get $r form]
        if {$form eq "short" || [string match *_short $form]} { set short 1 } elseif {$form ne "full"} {
            return [list 0 "unknown form '$form'"]
        }
    }
    set runs [spec::get $row -minruns]
    if {$runs ne ""} {
        if {![dict exists $r runs] || ![string is integer -strict [dict get $r runs]]} {
            return [list 0 "a Monte Carlo result without its count of runs"]
        }
        if {[dict get $r runs] < $runs} { set short 1 }
    }
    list $short ""
}

# A spread over Monte Carlo samples (a row with -minruns N) is judged only
# on N runs or more, a figure over a bench's whole sweep (-fullform 1) only
# on its full form. A run folder whose result file says it holds a shorter
# Monte Carlo, the short form or a skipped corner (CI's) is judged on the
# committed datasheet's figure for the point instead, when the datasheet
# names its design sources and none has changed since; else "stale" (a
# miss) or "none". A point without a result file is "none": the datasheet
# never stands in for a run that is not there. Returns {value why}.
# The design sources a datasheet names: a dict relative path -> md5 as
# recorded (flow/datasheet.tcl writes them as <!-- source path md5 -->).
proc check::datasheet_sources {text} {
    set out [dict create]
    foreach {- rel sum} [regexp -all -inline -line {^<!-- source (\S+) ([0-9a-f]{32}) -->$} $text] { dict set out $rel $sum }
    return $out
}
proc check::datasheet_point {row kit view corner} {
    set md [file join $check::reports [spec::get $row -block]-$kit.md]
    if {![file exists $md]} { return [list none "no datasheet $md"] }
    set text [flow::slurp $md]
    set src [check::datasheet_sources $text]
    if {![dict size $src]} { return [list stale "$md names no design sources"] }
    dict for {rel sum} $src {
        if {[flow::md5 [file join $flow::top $rel]] ne $sum} { return [list stale "$rel changed since $md was made"] }
    }
    # The row's line of a figure table: it ends with the check's verdict
    # (the hand-analysis table has a line of the same row, without one).
    if {![regexp -line "^\\| $row \\|\[^|\]*\\|(.*)\\| (?:PASS|FAIL|UNMET|STRETCH) \\|\\s*$" $text -> cells]} { return [list none "$row not in $md"] }
    set cells [split $cells |]
    set i [lsearch -exact [flow::row_points $row $kit] [list $view $corner]]
    # A cell is the figure, with " **miss**" after it when it misses.
    set cell [lindex [string trim [lindex $cells $i]] 0]
    if {![string is double -strict $cell]} { return [list none "$md: $row $view $corner is '$cell'"] }
    set scale [dict get $spec::units [spec::get $row -unit]]
    list [expr {$cell * $scale}] "from $md"
}

# met, missed or unmeasured, over all points of a row.
proc check::status {points} {
    set js [lmap p $points { lindex $p 3 }]
    if {"miss" in $js} { return missed }
    if {"none" in $js} { return unmeasured }
    return met
}

# The verdict of a row: PASS, FAIL, UNMET (listed and not met) or STRETCH.
proc check::verdict {row kit status} {
    if {[spec::get $row -kind] eq "stretch"} { return STRETCH }
    set listed [spec::is_unmet $row $kit]
    if {$status eq "met"} { return [expr {$listed ? "FAIL" : "PASS"}] }
    return [expr {$listed ? "UNMET" : "FAIL"}]
}

proc check::run {build rows kits} {
    set fails 0
    set lines {}
    # Every entry of the unmet list must name a row of the table.
    dict for {key reason} $spec::unmet {
        lassign $key row kit
        if {![dict exists $spec::rows $row] || $kit ni [spec::get $row -kits]} {
            lappend lines "FAIL    unmet list names no row: $row $kit"; incr fails
        }
    }
    foreach row $rows {
        foreach kit [spec::get $row -kits] {
            if {[llength $kits] && $kit ni $kits} continue
            set pts [check::points $build $row $kit]
            set st [check::status $pts]
            set v [check::verdict $row $kit $st]
            if {$v eq "FAIL"} { incr fails }
            set shown [lmap p $pts { lassign $p view corner val j; format %s/%s=%s%s $view $corner [spec::show $row $val] [expr {$j eq "miss" ? "!" : ""}] }]
            set lim [spec::limit_text $row]
            lappend lines [format "%-7s %-18s %-6s %-10s %-28s %s" $v $row $kit $st $lim [join $shown " "]]
        }
    }
    return [list $fails $lines]
}

proc check::unmet_list {} {
    set n [expr {[dict size $spec::unmet] + [dict size $spec::unbuilt] + [dict size $spec::missed]}]
    set lines [list "Unmet list ($n entries: [dict size $spec::unmet] rows not met, [dict size $spec::unbuilt] blocks, cells, views and planted faults not built, [dict size $spec::missed] cases of the project's own that fail; no release while it holds one):"]
    dict for {key reason} $spec::unmet {
        lassign $key row kit
        set lim [expr {[dict exists $spec::rows $row] ? [spec::limit_text $row] : "?"}]
        lappend lines [format "  %-14s %-6s %-16s %s" $row $kit $lim $reason]
    }
    dict for {key reason} $spec::unbuilt {
        lassign $key item kit
        lappend lines [format "  %-31s %-6s %s" $item $kit $reason]
    }
    dict for {key reason} $spec::missed {
        lassign $key test kit
        lappend lines [format "  %-31s %-6s %s" case:${test}_$kit $kit $reason]
    }
    return $lines
}

# The names of the tests in tests/test_*.tcl, as tests/run.tcl collects
# them (in an interpreter of their own: the test files define procs).
proc check::test_names {} {
    set i [interp create]
    set names {}
    if {[catch {
        $i eval [list set ::argv0 [file join $flow::top tests run.tcl]]
        $i eval [list set ::argv {}]
        $i eval [list source [file join $flow::top tests lib.tcl]]
        foreach f [lsort [glob -directory [file join $flow::top tests] test_*.tcl]] {
            $i eval [list set t::tests {}]
            $i eval [list source $f]
            foreach t [$i eval {set t::tests}] { lappend names [lindex $t 0] }
        }
    } err]} {
        interp delete $i
        error "check: could not collect the tests' names: $err"
    }
    interp delete $i
    return $names
}

# Blocks, cells, views and planted faults of spec/blocks.tcl against the
# tree: each is built (its file exists, or its test does) or stands in the
# unmet list, never both. Returns {fails lines}.
proc check::items {{kits {}} {tests {}}} {
    if {$tests eq ""} { set tests [check::test_names] }
    set fails 0; set lines {}; set known {}
    foreach kit [expr {[llength $kits] ? $kits : {sky130 sg13g2}}] {
        foreach it [spec::items $kit] {
            lassign $it item what
            lappend known [list $item $kit]
            set built [expr {[string match fault:* $item] ? $what in $tests : [file exists [file join $flow::top $what]]}]
            set listed [spec::is_unbuilt $item $kit]
            if {$built && $listed} {
                incr fails; lappend lines [format "FAIL    %-31s %-6s built (%s) but still in the unmet list" $item $kit $what]
            } elseif {!$built && !$listed} {
                incr fails; lappend lines [format "FAIL    %-31s %-6s neither built (no %s) nor in the unmet list" $item $kit $what]
            } else {
                lappend lines [format "%-7s %-31s %-6s %s" [expr {$built ? "BUILT" : "UNBUILT"}] $item $kit $what]
            }
        }
    }
    dict for {key reason} $spec::unbuilt {
        if {[llength $kits] && [lindex $key 1] ni $kits} continue
        if {$key ni $known} { incr fails; lappend lines "FAIL    unmet list names no item of spec/blocks.tcl: $key" }
    }
    # A case listed as missed names a test of tests/.
    dict for {key reason} $spec::missed {
        lassign $key test kit
        if {[llength $kits] && $kit ni $kits} continue
        if {"${test}_$kit" ni $tests} { incr fails; lappend lines "FAIL    unmet list names a missed case with no test: ${test}_$kit" }
    }
    return [list $fails $lines]
}

flow::main {
    set o [flow::options $argv [dict create build [file join $flow::top build] rows {} kit {} unmet 0]]
    if {[dict get $o unmet]} { puts [join [check::unmet_list] \n]; exit 0 }
    set check::stale [dict create]
    set check::bad [dict create]
    set rows [dict get $o rows]
    if {$rows eq ""} { set rows [dict keys $spec::rows] }
    lassign [check::run [file normalize [dict get $o build]] $rows [dict get $o kit]] fails lines
    puts [join $lines \n]
    # The blocks, cells, views and faults: on a whole check (no -rows).
    if {[dict get $o rows] eq ""} {
        lassign [check::items [dict get $o kit]] ifails ilines
        puts [join $ilines \n]
        incr fails $ifails
    }
    dict for {f why} $check::stale { puts "STALE   $f: $why" }
    dict for {f why} $check::bad { puts "BAD     $f: $why" }
    puts [join [check::unmet_list] \n]
    puts "spec check: $fails failing row(s)"
    exit [expr {$fails ? 1 : 0}]
}
