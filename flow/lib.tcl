# flow/lib.tcl -- what every sign-off script shares: options, run folders,
# result files, and running a tool whose exit code means nothing.

namespace eval flow {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable opt [dict create]
}
source [file join $flow::top kits kit.tcl]
source [file join $flow::top spec spec.tcl]

# Parse "-key value" pairs over defaults; unknown keys are an error.
proc flow::options {argv defaults} {
    set o $defaults
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} { error "unknown option -$k (have: [dict keys $defaults])" }
        dict set o $k $v
    }
    return $o
}

# Common start of every flow script: options, the kit, the build folder.
# -build is the run folder of this worker (tests give each its own).
proc flow::setup {argv {more {}}} {
    variable opt
    variable top
    set opt [flow::options $argv [dict merge [dict create kit sky130 block latch \
                  build [file join $top build]] $more]]
    dict set opt build [file normalize [dict get $opt build]]
    kit::load [dict get $opt kit]
    return $opt
}
proc flow::opt {key} { dict get $flow::opt $key }

# build/<kit>/<block>/<step...>, created on demand.
proc flow::dir {args} {
    set d [file join [flow::opt build] [flow::opt kit] [flow::opt block] {*}$args]
    file mkdir $d
    return $d
}

# Results are plain "key value" lines, one figure a line, sorted by key.
# A step that declared its inputs (flow::inputs) also records them: _inputs
# holds {path md5} of every file the result was made from, _from the result
# files of the steps it builds on. flow::stale names a result whose inputs
# have changed since, so no check judges a figure made from other files.
proc flow::write_results {file values {record 1}} {
    variable prov
    if {$record && [info exists prov] && [llength $prov]} {
        dict set values _inputs [lindex $prov 0]
        dict set values _from [lindex $prov 1]
    }
    set text ""
    foreach k [lsort [dict keys $values]] { append text [list $k [dict get $values $k]] \n }
    flow::spit $file $text
}
proc flow::read_results {file} {
    if {![file exists $file]} { return {} }
    set f [open $file]; set d [dict create]
    foreach line [split [read $f] \n] {
        if {[string trim $line] ne ""} { dict set d [lindex $line 0] [lindex $line 1] }
    }
    close $f
    return $d
}

# Checksum of a file ("missing" when it is not there). A Magic .mag file
# is summed without its timestamp line: the same drawing saved again is the
# same input.
proc flow::md5 {file} {
    if {![file isfile $file]} { return missing }
    if {[file extension $file] eq ".mag"} {
        return [lindex [exec sh -c {grep -v '^timestamp ' "$0" | md5sum} $file] 0]
    }
    lindex [exec md5sum $file] 0
}

# Declare what this step's results are made from: files (their checksums
# are taken now) and the result files of earlier steps. Every step records
# the flow script that ran, the kit adapter and flow/lib.tcl as well.
proc flow::inputs {files {from {}}} {
    variable prov
    variable top
    set all [list [file normalize $::argv0] [file join $top flow lib.tcl] \
                 [file join $top kits [flow::opt kit].tcl] {*}[kit::topic_files [flow::opt kit]]]
    foreach f $files { if {$f ne ""} { lappend all [file normalize $f] } }
    set sums {}
    foreach f [lsort -unique $all] { lappend sums [list $f [flow::md5 $f]] }
    set prov [list $sums [lmap r $from { file normalize $r }]]
}

# "" when a result file is fresh; otherwise why not: a recorded input whose
# checksum differs, or an earlier step's result that is missing or stale.
# A result without a record (written by hand, or by an old flow) is stale.
proc flow::stale {file {seen {}}} {
    if {$file in $seen} { return "" }
    lappend seen $file
    set r [flow::read_results $file]
    if {![dict size $r]} { return "no result $file" }
    if {![dict exists $r _inputs]} { return "$file records no inputs" }
    foreach pair [dict get $r _inputs] {
        lassign $pair f sum
        if {[flow::md5 $f] ne $sum} { return "$f changed since $file was made" }
    }
    foreach up [dict get $r _from] {
        set why [flow::stale $up $seen]
        if {$why ne ""} { return $why }
    }
    return ""
}

proc flow::slurp {file} { set f [open $file]; set t [read $f]; close $f; return $t }
# A file written whole or not at all: to a name of this process beside it,
# then renamed over it, so that another process reading it (a bench of
# another block reading the hand analysis' files, made by a run beside it)
# never sees it half written.
proc flow::spit {file text} {
    set tmp $file.part[pid]
    set f [open $tmp w]; puts -nonewline $f $text; close $f
    file rename -force $tmp $file
}

# Fill @KEY@ fields of a template.
proc flow::render {text values} {
    set map {}
    dict for {k v} $values { lappend map @$k@ $v }
    set out [string map $map $text]
    if {[regexp {@[A-Z_]+@} $out hole]} { error "template field $hole not filled" }
    return $out
}

# Run a command in a folder with stdout and stderr to a log; return the log.
# The exit code is left in flow::exit (0, the code, or "killed SIGNAL"): no
# pass is read from it, but a gate may refuse a run that ended non-zero
# (a tool that stopped part way can leave a report that reads clean).
proc flow::run {dir log args} {
    variable exit
    set logf [file join $dir $log]
    set exit 0
    if {[catch {exec -ignorestderr sh -c {cd "$1" && shift && exec "$@" >"$0" 2>&1 </dev/null} $logf $dir {*}$args} err opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set exit [lindex $code 2] }
            CHILDKILLED { set exit "killed [lindex $code 2]" }
            default     { set exit "failed: $err" }
        }
    }
    set text [expr {[file exists $logf] ? [flow::slurp $logf] : ""}]
    return $text
}

# Run a Tcl script in Magic (batch, kit's magicrc). Magic exits 0 even when a
# script dies, so the wrapper prints a marker only after the body finished.
proc flow::magic {dir name body} {
    set wrapper [file join $dir $name.magic.tcl]
    flow::spit $wrapper "if {\[catch {\n$body\n} err\]} {\n puts \"FLOW-ERROR: \$err\"\n puts \$::errorInfo\n exit 1\n}\nputs FLOW-DONE\nexit 0\n"
    set log [flow::run $dir $name.log magic -dnull -noconsole -rcfile [kit::get magicrc] $wrapper]
    if {![regexp {(?n)^FLOW-DONE$} $log]} {
        error "magic $name did not finish (see [file join $dir $name.log]): [lindex [regexp -inline {FLOW-ERROR: [^\n]*} $log] 0]"
    }
    # A layout file Magic could read only in part loads what it read and
    # goes on: the step worked on a damaged layout. (A cell that does not
    # exist yet prints "couldn't be read" and is made new: not this.)
    # Magic prints it after its other complaints, not always on a line of
    # its own.
    if {[regexp {File \S+ contained format error} $log line]} {
        error "magic $name read a damaged layout (see [file join $dir $name.log]): $line"
    }
    return $log
}

# A job for flow::parallel that runs ngspice on a deck in its folder, with
# the kit's spiceinit copied beside it; the log is <deck>.log. A circuit
# deck runs in batch (-b); a control file (batch 0) drives its own runs.
# One thread a run: every deck sets num_threads=1.
# The kit's ngspice_env (e.g. PDK for SG13G2's .spiceinit) is set for the run.
proc flow::ngspice_job {deck {batch 1}} {
    set dir [file dirname $deck]
    file copy -force [kit::get spiceinit] [file join $dir .spiceinit]
    set cmd [expr {$batch ? [list ngspice -b [file tail $deck]] : [list ngspice [file tail $deck]]}]
    set env {}
    foreach {k v} [kit::get ngspice_env] { lappend env $k=$v }
    if {[llength $env]} { set cmd [list env {*}$env {*}$cmd] }
    list $dir [file rootname [file tail $deck]].log {*}$cmd
}

# A SPICE number with its scale suffix (2u, 0.5e-6, 10f, 1meg) as a double.
proc flow::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?} $text -> v s]} {
        error "not a SPICE number: $text"
    }
    set mult [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set s [string tolower $s]
    expr {$s eq "" ? double($v) : double($v) * [dict get $mult $s]}
}
# A device length or width as a netlist writes it, in um: the kit says what
# a bare number means (SKY130's library sets scale=1u; SG13G2 reads metres).
proc flow::length_um {text} {
    expr {round([flow::spice_number $text] * [kit::get netlist_um] * 1e6) / 1e6}
}

# A script's main body: any error ends the process with code 1 and a
# message. A script sourced by another (a test reusing its procs) skips it.
proc flow::main {body} {
    if {[file normalize [info script]] ne [file normalize $::argv0]} return
    if {[catch {uplevel #0 $body} err]} {
        puts stderr "error: $err"
        exit 1
    }
}

# Start a command in a folder, its output (stdout and stderr) to dir/log;
# when it has ended, call {*}$done with 1 (exit 0) or 0. The output comes
# through the pipe, so end-of-file means the command has ended.
proc flow::spawn {dir log cmd done} {
    set out [open [file join $dir $log] w]
    fconfigure $out -translation binary
    set chan [open |[list sh -c {cd "$0" && exec "$@" 2>&1 </dev/null} $dir {*}$cmd] r]
    fconfigure $chan -blocking 0 -translation binary
    fileevent $chan readable [list flow::spawn_read $chan $out $done]
}
proc flow::spawn_read {chan out done} {
    puts -nonewline $out [read $chan]
    if {![eof $chan]} return
    close $out
    fconfigure $chan -blocking 1
    set ok [expr {![catch {close $chan}]}]
    {*}$done $ok
}

# Run jobs, at most $n at a time. Each job is {dir log cmd...}. Returns
# when all have ended.
proc flow::parallel {n jobs} {
    variable pool_running 0
    variable pool_done 0
    set total [llength $jobs]
    while {$flow::pool_done < $total} {
        while {$flow::pool_running < $n && [llength $jobs]} {
            set jobs [lassign $jobs job]
            flow::spawn [lindex $job 0] [lindex $job 1] [lrange $job 2 end] flow::pool_reap
            incr flow::pool_running
        }
        vwait flow::pool_done
    }
}
proc flow::pool_reap {ok} {
    incr flow::pool_running -1
    incr flow::pool_done
}

# What a bench result is made from: the bench folder's files, the corner
# table, and the netlist simulated with the result of the step that made it.
proc flow::bench_inputs {view corners} {
    # The bench's datasheet sections (datasheet.tcl) make no figure.
    set files [lsearch -all -inline -not [glob -nocomplain -directory [file join $flow::top benches [flow::opt block]] *] */datasheet.tcl]
    lappend files [file join $flow::top spec corners.tcl]
    set from {}
    foreach c $corners {
        lappend files [flow::dut $view $c]
        lappend from [file join [flow::opt build] [flow::opt kit] [flow::opt block] \
                          [expr {$view eq "sch" ? "netlist" : "pex"}] results.tcl]
    }
    flow::inputs $files [lsort -unique $from]
}

# The netlist a bench simulates: the schematic's, or the extraction at the
# corner's RC corner.
proc flow::dut {view corner} {
    set block [flow::opt block]
    switch -- $view {
        sch { set f [file join [flow::opt build] [flow::opt kit] $block netlist $block.spice] }
        pex {
            set rc [dict get [spec::corner_of [flow::opt kit] $corner] -rc]
            set f [file join [flow::opt build] [flow::opt kit] $block pex $rc $block.spice]
        }
        default { error "unknown view '$view' (sch or pex)" }
    }
    if {![file exists $f]} { error "no $view netlist $f: run the step that makes it first" }
    return [file normalize $f]
}

# Pins of `.subckt <cell>` in a SPICE file, lower case (SPICE names are
# case-blind), continuation lines joined, parameters dropped.
proc flow::subckt_pins {file cell} {
    set text [regsub -all {\n\+} [flow::slurp $file] " "]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [string tolower [lindex $w 1]] eq [string tolower $cell]} {
            set pins {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p]} break
                lappend pins [string tolower $p]
            }
            return $pins
        }
    }
    error "no .subckt $cell in $file"
}

# Transistors of a SPICE netlist, one dict each: name, dev (the name
# without its element letter, X or M: the schematic's device name), model d g s b
# w l (um) and the instance line; continuations joined. X lines (kit models
# as subcircuits) and M lines (CDL, as xschem writes SG13G2 for LVS).
proc flow::devices {file} {
    set out {}
    foreach line [split [regsub -all {\n\+} [flow::slurp $file] " "] \n] {
        if {![regexp -nocase {^([XM]\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> n d g s b m rest]} continue
        if {[string match -nocase *=* $m]} continue
        set w [expr {[regexp -nocase {\mw=([0-9.e+-]+[a-z]*)} $rest -> w] ? [flow::length_um $w] : ""}]
        set l [expr {[regexp -nocase {\ml=([0-9.e+-]+[a-z]*)} $rest -> l] ? [flow::length_um $l] : ""}]
        if {$w eq "" || $l eq ""} continue
        set dev [string range $n 1 end]
        lappend out [dict create name $n dev $dev model $m d $d g $g s $s b $b w $w l $l line $line]
    }
    return $out
}

# The instance line of the block in a bench: the bench's nets carry the pin
# names, and the order is read from the netlist's own .subckt line (xschem
# and Magic order ports differently).
proc flow::instance {name dutfile} {
    set block [flow::opt block]
    return "$name [join [flow::subckt_pins $dutfile $block]] $block"
}

# SPICE lines for a corner of the spec: models, temperature, supply value.
proc flow::corner_lines {corner} {
    set c [spec::corner_of [flow::opt kit] $corner]
    return [kit::model_lines [dict get $c -fet] [dict get $c -res] [dict get $c -cap] [dict get $c -mismatch]]
}
proc flow::corner_value {corner key} { dict get [spec::corner_of [flow::opt kit] $corner] -$key }

# Values printed by ngspice `meas` ("name = value ...") in a log, as a dict.
proc flow::meas_values {log} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $log] {
        dict set d [string tolower $k] $v
    }
    return $d
}

# The kit's PVT corners (the mismatch corner runs only in flow/mc.tcl).
proc flow::pvt_corners {} { spec::pvt_corners [flow::opt kit] }
proc flow::mc_corner {} { spec::mc_corner [flow::opt kit] }

# Where the results a row is judged on are written, by the kind of row:
# PVT benches under sim/<view>/<corner>, the mismatch MC (30 runs, ramp)
# under mc/<view>/ramp/n30 (or the one shorter run there), layout checks
# under <bench>/.
proc flow::results_file {build kit row view corner} {
    set block [spec::get $row -block]
    set base [file join $build $kit $block]
    switch -- [spec::get $row -corners] {
        pvt     { return [file join $base sim $view $corner results.tcl] }
        mc      {
            # The 30-run Monte Carlo; where a run folder holds only a
            # shorter one (CI's short form, MCRUNS), that one: the result
            # records its runs, the datasheet prints them.
            set f [file join $base mc $view ramp n30 results.tcl]
            set other [glob -nocomplain -directory [file join $base mc $view ramp] n*/results.tcl]
            if {![file exists $f] && [llength $other] == 1} { set f [lindex $other 0] }
            return $f
        }
        none    { return [file join $base [spec::get $row -bench] results.tcl] }
    }
    error "row $row: unknown -corners [spec::get $row -corners]"
}

# The (view corner) pairs a row is measured at for a kit.
proc flow::row_points {row kit} {
    set corners [switch -- [spec::get $row -corners] {
        pvt  { spec::pvt_corners $kit }
        mc   { spec::mc_corner $kit }
        none { list - }
    }]
    set out {}
    foreach v [spec::get $row -views] { foreach c $corners { lappend out [list $v $c] } }
    return $out
}

# Transistors of a netlist, each counted m (mult) times.
proc flow::transistor_count {file} {
    set n 0
    foreach d [flow::flat_devices $file] { incr n [dict get $d m] }
    return $n
}

# The transistors of a hierarchical netlist, flattened from its first
# .subckt (or `top`): one dict each as flow::devices gives, with name and
# dev the instance path (X1.XM1 -> dev X1_M1 style: path joined by "_",
# the element letter of the leaf dropped), the nets as the flattened
# extraction names them (a top net by its name, an inner one
# <instance>.<...>.<net>, lower case), and m (mult times m, default 1).
proc flow::flat_devices {file {top {}}} {
    set subs [dict create]; set order {}
    set cur ""
    foreach line [split [regsub -all {\n\+} [flow::slurp $file] " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set h [string tolower [lindex $w 0]]
        if {$h eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            set pins {}
            foreach p [lrange $w 2 end] { if {[string match *=* $p]} break; lappend pins [string tolower $p] }
            dict set subs $cur [dict create pins $pins lines {}]
            lappend order $cur
            continue
        }
        if {$h eq ".ends"} { set cur ""; continue }
        if {$cur ne "" && [string match {[xm]*} $h]} { dict with subs $cur { lappend lines $line } }
    }
    if {$top eq ""} { set top [lindex $order 0] }
    set top [string tolower $top]
    if {![dict exists $subs $top]} { error "no .subckt $top in $file" }
    set out {}
    flow::flat_walk $subs $top {} [dict create] out
    return $out
}
proc flow::flat_walk {subs cell path map outvar} {
    upvar $outvar out
    # A local net's flat name: a pin maps to the parent's net, any other
    # net takes the instance path.
    set netof {{path map n} {
        set n [string tolower $n]
        if {[dict exists $map $n]} { return [dict get $map $n] }
        if {![llength $path]} { return $n }
        return "[join $path .].$n"
    }}
    foreach line [dict get $subs $cell lines] {
        set w [regexp -all -inline {\S+} $line]
        set nets {}; set params [dict create]
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params [string tolower $k] $v } else { lappend nets $t }
        }
        set model [string tolower [lindex $nets end]]
        set nets [lrange $nets 0 end-1]
        set iname [lindex $w 0]
        if {[dict exists $subs $model]} {
            set pins [dict get $subs $model pins]
            if {[llength $pins] != [llength $nets]} { error "instance $iname of $model: [llength $nets] nets for [llength $pins] pins" }
            set sub [dict create]
            foreach p $pins n $nets { dict set sub $p [apply $netof $path $map $n] }
            flow::flat_walk $subs $model [concat $path [list [string tolower $iname]]] $sub out
            continue
        }
        if {[llength $nets] != 4 || ![dict exists $params w] || ![dict exists $params l]} continue
        lassign [lmap n $nets { apply $netof $path $map $n }] d g s b
        set m 1
        foreach k {mult m} { if {[dict exists $params $k]} { set m [expr {$m * int(round([flow::spice_number [dict get $params $k]]))}] } }
        set leaf [string range $iname 1 end]
        set dev [join [concat [lmap p $path { string range $p 0 end }] [list $leaf]] _]
        lappend out [dict create name [join [concat $path [list $iname]] .] dev $dev model [string tolower $model] \
            d $d g $g s $s b $b w [flow::length_um [dict get $params w]] l [flow::length_um [dict get $params l]] m $m line $line]
    }
}
