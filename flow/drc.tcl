# flow/drc.tcl -- design-rule check of the block's layout with both decks.
#   tclsh flow/drc.tcl -kit sky130 -block latch [-build dir]
# Magic: a fresh session loads <block>.mag, sets the kit's full DRC style and
# checks the whole cell (Magic counts only under the box, so the box is the
# cell). KLayout: the kit's deck on <block>.gds, counting <item> elements of
# the report. Writes build/<kit>/<block>/drc/results.tcl:
#   magic_errors   N | fail     klayout_errors   N | fail
# `fail` when a tool gave no count (never 0 for a missing answer): Magic
# printed no count line, or no line that its style was set, or a layout it
# could not read whole; KLayout ended non-zero (but for the kit script's
# own "violations found"), a part of the deck the kit's command runs did
# not log its end, or its report is missing, empty, not XML, of another
# cell, or lacks rules that the run printed counts for.

source [file join [file dirname [info script]] lib.tcl]
namespace eval drc {}

# Magic's count, or "fail" with the reason printed.
proc drc::magic {dir lay block} {
    # Subcells too: every .mag the layout step wrote (a hierarchical cell).
    foreach m [glob -nocomplain -directory $lay *.mag] { file copy -force $m [file join $dir [file tail $m]] }
    set style [kit::get magic_drc_style]
    set body [string cat [list set block $block] \n [list set style $style] \n {
        load $block -quiet
        if {[cellname list self] ne $block} { error "could not load $block" }
        select top cell
        units internal
        lassign [box values] x1 y1 x2 y2
        # An empty cell (a missing file makes a new one) must not pass.
        if {$x2 <= $x1 || $y2 <= $y1} { error "$block is empty" }
        drc style $style
        drc check
        drc catchup
        # `drc list count total` counts merged error areas; the listing
        # gives one box per error. Report the larger, never the smaller.
        set total [drc list count total]
        set boxes 0
        foreach {why list} [drc listall why] {
            puts "MAGIC-DRC-RULE [llength $list] $why"
            incr boxes [llength $list]
        }
        puts "MAGIC-DRC-COUNT [expr {max($total, $boxes)}]"

    }]
    if {[catch {flow::magic $dir drc_magic $body} log]} {
        puts "drc: magic: $log"
        return fail
    }
    if {[catch {drc::magic_count $log $style} n]} {
        puts "drc: magic: $n (see $dir/drc_magic.log)"
        return fail
    }
    foreach line [regexp -all -inline {(?n)^MAGIC-DRC-RULE .*$} $log] { puts "  magic: [string range $line 15 end]" }
    return $n
}

# The count Magic printed, read from its log, or an error saying why there
# is none: the style must have been set (Magic prints the change; an
# unknown style leaves the previous one and no error), the count printed
# once, no smaller than the per-rule boxes printed, and a count of 0 must
# come with Magic's own "No errors found." (what `drc list count total`
# prints on a clean cell).
proc drc::magic_count {log style} {
    if {[lsearch -exact [split $log \n] "DRC style is now \"$style\""] < 0} {
        error "Magic printed no line that its DRC style is now \"$style\""
    }
    set counts [regexp -all -inline {(?n)^MAGIC-DRC-COUNT (\d+)$} $log]
    if {[llength $counts] != 2} { error "Magic printed [expr {[llength $counts] / 2}] count lines, want one" }
    set n [lindex $counts 1]
    set boxes 0
    foreach {- k} [regexp -all -inline {(?n)^MAGIC-DRC-RULE (\d+) } $log] { incr boxes $k }
    if {$n < $boxes} { error "Magic's count $n is below the $boxes boxes it listed" }
    if {$n == 0 && ![regexp {(?n)^No errors found\.$} $log]} { error "a count of 0 without Magic's \"No errors found.\"" }
    return $n
}

# What a complete KLayout run of the kit's command leaves: a dict with
#   driver  "run_drc.py" (a script that runs KLayout once a part and merges
#           the reports) or "klayout" (one deck run by KLayout itself)
#   report  the one report file it must write
#   parts   {name log} for each part: the log that must say it ended
#           ("" for a deck run by KLayout itself: its exit code says so)
#   sections  the deck sections the kit switches on, each of which must
#           log "<NAME...> section" as the deck enters it
# read from the command: run_drc.py's parts are its main tables (or those
# of --table), the extra rules unless --disable_extra_rules, density
# unless --no_density, antenna with --antenna (its run_single_processor,
# which --mp=1 selects); it merges two or more part reports into
# <layout>_<top>_full.lyrdb and deletes the parts.
proc drc::klayout_expect {cmd rundir} {
    set py [lsearch -glob $cmd *run_drc.py]
    if {$py >= 0} {
        set o [dict create]
        foreach a [lrange $cmd $py+1 end] {
            if {[regexp {^--([^=]+)=(.*)$} $a -> k v]} { dict lappend o $k $v } elseif {[regexp {^--(.+)$} $a -> k]} { dict set o $k 1 }
        }
        foreach k {path topcell run_dir} { if {![dict exists $o $k]} { error "the kit's run_drc.py command has no --$k" } }
        set stem "[file rootname [file tail [dict get $o path]]]_[dict get $o topcell]"
        set parts [expr {[dict exists $o table] ? [dict get $o table] : {main}}]
        if {![dict exists $o table]} {
            if {[dict exists $o antenna]} { lappend parts antenna }
            if {![dict exists $o no_density]} { lappend parts density }
            if {![dict exists $o disable_extra_rules]} { lappend parts sg13g2_maximal }
        }
        set report [file join $rundir [expr {[llength $parts] > 1 ? "${stem}_full.lyrdb" : "${stem}_[lindex $parts 0].lyrdb"}]]
        return [dict create driver run_drc.py report $report sections {} \
                    parts [lmap p $parts { list $p [file join $rundir ${stem}_$p.log] }]]
    }
    set r [lsearch -exact $cmd -r]
    if {[file tail [lindex $cmd 0]] ne "klayout" || $r < 0} { error "drc: a KLayout command of unknown shape: $cmd" }
    set report ""
    foreach i [lsearch -all -exact $cmd -rd] {
        if {[regexp {^report=(.*)$} [lindex $cmd $i+1] -> report]} break
    }
    if {$report eq ""} { error "drc: the kit's KLayout command names no report (-rd report=)" }
    set sections {}
    if {![catch {kit::get klayout_drc_flags} flags]} {
        dict for {k v} $flags { if {$v eq "1"} { lappend sections [string toupper $k] } }
    }
    dict create driver klayout report $report sections $sections \
        parts [list [list [file tail [lindex $cmd $r+1]] ""]]
}

# A report database read by Python's XML parser: a dict with top (cell),
# categories (every category name, nested ones too) and items (the
# category of each item); an error when the file is not a whole report.
proc drc::lyrdb {file} {
    if {![file isfile $file]} { error "no report $file" }
    if {[file size $file] == 0} { error "report $file is empty" }
    set py {
import sys, xml.etree.ElementTree as ET
try:
    root = ET.parse(sys.argv[1]).getroot()
except Exception as e:
    print("LYRDB-ERROR", str(e).replace("\n", " ")); sys.exit(0)
if root.tag != "report-database":
    print("LYRDB-ERROR root element", root.tag); sys.exit(0)
if root.find("categories") is None or root.find("items") is None:
    print("LYRDB-ERROR no categories or no items section"); sys.exit(0)
name = lambda t: (t or "").strip().strip("'")
print("LYRDB-TOP", name(root.findtext("top-cell")))
for c in root.iter("category"):
    print("LYRDB-CATEGORY", name(c.findtext("name")))
for i in root.find("items").findall("item"):
    print("LYRDB-ITEM", name(i.findtext("category")))
print("LYRDB-DONE")
}
    if {[catch {exec python3 -c $py $file 2>@1} out]} { error "python3 could not read $file: $out" }
    if {[regexp -line {^LYRDB-ERROR (.*)$} $out -> why]} { error "report $file is not a report database: $why" }
    if {![regexp -line {^LYRDB-DONE$} $out] || ![regexp -line {^LYRDB-TOP (.*)$} $out -> top]} {
        error "report $file was not read to its end"
    }
    set cats [lmap {- c} [regexp -all -inline -line {^LYRDB-CATEGORY (.*)$} $out] { set c }]
    set items [lmap {- c} [regexp -all -inline -line {^LYRDB-ITEM (.*)$} $out] { set c }]
    dict create top $top categories $cats items $items
}

# The judgement of a finished KLayout run: its count, or an error saying
# why the run gives none. exit: the command's exit code (flow::exit); log:
# its output.
proc drc::klayout_judge {expect rundir log exit block} {
    set driver [dict get $expect driver]
    # The exit code: 0, or run_drc.py's 1 with its own verdict that the
    # layout has violations (it exits 1 on violations, and on a failure).
    set verdict_ok [regexp -line {KLayout DRC Check Passed} $log]
    set verdict_bad [regexp -line {KLayout DRC Check Failed: Violations were detected} $log]
    if {$driver eq "run_drc.py"} {
        if {!($exit eq "0" && $verdict_ok) && !($exit eq "1" && $verdict_bad)} {
            error "run_drc.py ended with exit $exit without its verdict line"
        }
        # The merge skips a part report it cannot parse and goes on.
        if {[regexp -line {^.*Error parsing.*$} $log line]} { error "run_drc.py merged without a part: $line" }
    } elseif {$exit ne "0"} {
        error "KLayout ended with exit $exit"
    }
    # Each part logged its end.
    foreach part [dict get $expect parts] {
        lassign $part name plog
        if {$plog eq ""} continue
        if {![file isfile $plog]} { error "part $name wrote no log $plog: it did not run" }
        if {![regexp -line {KLayout DRC run for .* completed} [flow::slurp $plog]]} { error "part $name did not log its end ($plog)" }
    }
    foreach sec [dict get $expect sections] {
        if {![regexp -line "^$sec\\S* section\$" $log]} { error "the deck did not log its $sec section" }
    }
    # The one report, whole, of this cell; no other report beside it.
    set report [dict get $expect report]
    set others [lsearch -all -inline -not -exact [lmap f [glob -nocomplain -directory $rundir *.lyrdb] { file normalize $f }] [file normalize $report]]
    if {[llength $others]} { error "reports left beside [file tail $report]: [lmap f $others { file tail $f }] (a part was not merged)" }
    set db [drc::lyrdb $report]
    if {[dict get $db top] ne $block} { error "report $report is of cell '[dict get $db top]', not $block" }
    if {![llength [dict get $db categories]]} { error "report $report holds no rule" }
    # Every rule the run printed a count for is a rule of the report.
    foreach {- rule} [regexp -all -inline -line {^Rule (\S+): \d+ error\(s\)} $log] {
        if {$rule ni [dict get $db categories]} { error "rule $rule was counted by the run but is not in $report" }
    }
    set n [llength [dict get $db items]]
    if {$verdict_bad && $n == 0} { error "run_drc.py found violations, the report holds none" }
    return [list $n [dict get $db items]]
}

# KLayout's count from the kit deck's report, or "fail" with the reason.
proc drc::klayout {dir lay block} {
    set rundir [file join $dir klayout]
    file delete -force $rundir
    file mkdir $rundir
    set cmd [kit::klayout_drc_cmd [file join $lay $block.gds] $block $rundir]
    if {[catch {drc::klayout_expect $cmd $rundir} expect]} {
        puts "drc: klayout: $expect"
        return fail
    }
    set log [flow::run $dir drc_klayout.log {*}$cmd]
    if {[catch {drc::klayout_judge $expect $rundir $log $flow::exit $block} res]} {
        puts "drc: klayout: $res (see $dir/drc_klayout.log)"
        return fail
    }
    lassign $res n items
    # Per-rule counts for the log.
    set per [dict create]
    foreach c $items { dict incr per $c }
    dict for {c k} $per { puts "  klayout: $k $c" }
    puts "drc: klayout read [file tail [dict get $expect report]] ([llength [dict get $expect parts]] part(s): [join [lmap p [dict get $expect parts] { lindex $p 0 }] {, }])"
    return $n
}

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set lay [flow::dir layout]
    set dir [flow::dir drc]
    file delete -force [file join $dir results.tcl]
    foreach f [list $block.mag $block.gds] {
        if {![file exists [file join $lay $f]]} {
            flow::write_results [file join $dir results.tcl] [dict create magic_errors fail klayout_errors fail]
            error "drc: no $lay/$f (run the layout step)"
        }
    }
    flow::inputs [list {*}[glob -nocomplain -directory $lay *.mag] [file join $lay $block.gds]] [list [file join $lay results.tcl]]
    set m [drc::magic $dir $lay $block]
    set k [drc::klayout $dir $lay $block]
    flow::write_results [file join $dir results.tcl] [dict create magic_errors $m klayout_errors $k]
    puts "drc: magic_errors $m klayout_errors $k ($dir/results.tcl)"
}
