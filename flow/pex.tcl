# flow/pex.tcl -- R+C extraction of the block at each extraction corner.
#   tclsh flow/pex.tcl -kit sky130 -block latch [-build dir]
# The corners are the distinct -rc values of the spec's corner table for the
# kit; kit::extract_style names Magic's style for each. Per corner a fresh
# Magic session flattens the cell (extresist leaves nodes dangling across
# hierarchy), extracts, runs ext2sim + extresist, and writes
# build/<kit>/<block>/pex/<rc>/<block>.spice: `.subckt <block> <pins>`, the
# devices as the kit's X subcircuits (w, l in um) under their schematic
# names and order, parasitic R and C; its first line names the style.
# Whether it works is the benches' business (make postsim). Results in
# build/<kit>/<block>/pex/results.tcl; a corner whose netlist is missing,
# lacks a pin or parasitics, or whose devices do not match the schematic's
# ends the step with an error after the results are written.

source [file join [file dirname [info script]] lib.tcl]
namespace eval pex {}

# Extraction corners in the order the spec names them.
proc pex::corners {kit} {
    set rcs {}
    foreach c [spec::corner_names $kit] {
        set rc [dict get [spec::corner_of $kit $c] -rc]
        if {$rc ni $rcs} { lappend rcs $rc }
    }
    return $rcs
}

# Extract one corner; returns the netlist path.
proc pex::extract {dir lay block style} {
    # Subcells too: every .mag the layout step wrote (a hierarchical cell).
    foreach m [glob -nocomplain -directory $lay *.mag] { file copy -force $m [file join $dir [file tail $m]] }
    set flat ${block}_flat
    foreach f [glob -nocomplain -directory $dir $flat.* $block.spice] { file delete -force $f }
    set vars ""
    foreach {k v} [list block $block flat $flat style $style] { append vars [list set $k $v] \n }
    set body $vars
    append body {
        load $block -quiet
        if {[cellname list self] ne $block} { error "could not load $block" }
        flatten $flat
        load $flat
        # extresist finds its cell through the box.
        select top cell
        extract style $style
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice extresist on
        # Every finger and unit its own device, as drawn: merged into one
        # device of the summed W, it would take another bin of the models.
        ext2spice merge none
        ext2spice format ngspice
        ext2spice scale off
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice -o $block.spice
        # The same extraction without the resistor networks: its substrate
        # capacitances are the reference for pex::fix_substrate_caps.
        ext2spice extresist off
        ext2spice -o ${block}_c.spice
    }
    flow::magic $dir extract $body
    set f [file join $dir $block.spice]
    if {![file exists $f]} { error "pex: Magic wrote no $f (see $dir/extract.log)" }
    # The flattened copy's name back to the block's.
    set text [flow::slurp $f]
    if {![regsub -line "^\\.subckt $flat " $text ".subckt $block " text]} { error "pex: no .subckt $flat in $f" }
    regsub -all -line "^\\.ends $flat\$" $text ".ends" text
    flow::spit $f $text
    return $f
}

# What the netlist holds: devices, resistors, capacitors (instance lines).
proc pex::census {file} {
    set d [dict create devices 0 r 0 c 0]
    foreach line [split [flow::slurp $file] \n] {
        switch -regexp -- $line {
            {^[Xx]} { dict incr d devices }
            {^[Rr]} { dict incr d r }
            {^[Cc]} { dict incr d c }
        }
    }
    return $d
}

# Capacitors of a netlist: {name a b farads substrate?}; Magic marks the
# ones to the substrate node with "**FLOATING". Every C line must read as
# one: a value that is no SPICE number (ext2spice writes 0.0413f, or 0)
# is an error, never a capacitor left out; a C line whose value is a
# model name is a device, not a parasitic, and is not listed.
proc pex::caps {file} {
    set out {}
    set i 0
    foreach line [split [flow::slurp $file] \n] {
        incr i
        lassign [pex::cap_line $line "$file line $i"] n a b f
        if {$f eq ""} continue
        lappend out [list $n $a $b $f [string match {*\*\*FLOATING*} $line]]
    }
    return $out
}
# One line of a netlist as a capacitor: {name a b farads rest}, or {} for a
# line that is no capacitor (not a C line, or a device capacitor: its value
# a model name); an error for a C line that does not read. The value in
# any SPICE unit (ext2spice writes 0.0413f, 0.30165p or 0).
proc pex::cap_line {line where} {
    if {![regexp -nocase {^C} $line]} { return {} }
    if {![regexp -nocase {^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> n a b v rest]} {
        error "$where: a capacitor line without two nodes and a value: '$line'"
    }
    if {[regexp {^[A-Za-z_]} $v]} { return {} }
    if {![regexp -nocase {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpfa])?$} $v]} {
        error "$where: capacitor $n has the value '$v', not a number"
    }
    list $n $a $b [flow::spice_number $v] $rest
}
proc pex::dget {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : 0.0} }
proc pex::net {node} { string tolower [regsub {\.[tn][0-9]+$} $node {}] }

# extresist adds every coupling capacitance to the substrate capacitance of
# both its nodes and ext2spice keeps the coupling capacitor as well (Magic
# issue 550): each coupling is counted twice. Scale each net's capacitors to
# the substrate node (marked "**FLOATING", or plain ones to the net the
# substrate is tied to), spread over its resistor network, so that they add
# up to the same net's substrate capacitance in the extraction without
# networks. Returns the capacitance removed (F).
proc pex::fix_substrate_caps {file cfile} {
    set ref [pex::caps $cfile]
    set subs [lmap c [concat $ref [pex::caps $file]] { if {[lindex $c 4]} { pex::net [lindex $c 2] } else continue }]
    if {![llength $subs]} { error "pex: no substrate capacitance in $cfile or $file" }
    set sub [lindex [lsort -unique $subs] 0]
    if {[llength [lsort -unique $subs]] != 1} { error "pex: more than one substrate node ([lsort -unique $subs])" }
    # The net on the other side of a capacitor to the substrate, or "".
    set other {{c sub} {
        lassign $c n a b
        set a [pex::net $a]; set b [pex::net $b]
        if {$b eq $sub && $a ne $sub} { return $a }
        if {$a eq $sub && $b ne $sub} { return $b }
        return ""
    }}
    set want [dict create]
    foreach c $ref {
        set x [apply $other $c $sub]
        if {$x ne ""} { dict set want $x [expr {[pex::dget $want $x] + [lindex $c 3]}] }
    }
    set have [dict create]
    foreach c [pex::caps $file] {
        set x [apply $other $c $sub]
        if {$x ne ""} { dict set have $x [expr {[pex::dget $have $x] + [lindex $c 3]}] }
    }
    set removed 0.0
    set out {}
    # Every capacitor pex::caps counted is scaled, whatever its unit (a
    # capacitor written in pF was once left out of both the sums and the
    # scaling).
    foreach line [split [flow::slurp $file] \n] {
        lassign [pex::cap_line $line $file] n a b f rest
        if {$f ne ""} {
            set x [apply $other [list $n $a $b] $sub]
            if {$x ne "" && [pex::dget $have $x] > 0} {
                set k [expr {[pex::dget $want $x] / [dict get $have $x]}]
                set removed [expr {$removed + $f*(1-$k)}]
                set line [format "%s %s %s %.6gf%s" $n $a $b [expr {$f*1e15*$k}] $rest]
            }
        }
        lappend out $line
    }
    flow::spit $file [join $out \n]
    return $removed
}

# Magic extracts a poly resistor's body (SG13G2's rppd under its salicide
# block) as a node of its own that only capacitors touch: the resistor's
# two terminals carry the device, the body the capacitance of its area. A
# node with nothing but capacitors leaves the operating point singular, so
# each such body hands its capacitors to the resistor's two terminals, half
# to each (the body of a uniform resistor sits on average half way between
# them). The body's resistor comes from the extraction file's device line
# (`device rsubckt <model> ... "<substrate>" "<body>" ... "<t1>" ... "<t2>" ...`;
# Magic's generated names end in "#" there and not in the netlist).
# A kit whose resistor model carries its body's capacitance to the
# substrate (kit fact res_model_body_cap: SG13G2's rppd, the r3_cmc
# model's ca and cp on both terminals) would count that capacitance twice:
# the body's capacitors to the substrate are dropped there, its couplings
# to other nets kept.
# Returns the number of bodies moved; a floating node that is no
# resistor's body is an error.
proc pex::fix_floating_bodies {file extfile} {
    set dropsub [expr {[dict exists $kit::facts res_model_body_cap] && [kit::get res_model_body_cap]}]
    set lines [split [flow::slurp $file] \n]
    set kinds [dict create]
    set resistors {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -regexp -- [string index [lindex $w 0] 0] {
            {[Cc]} { foreach n [lrange $w 1 2] { dict lappend kinds $n C } }
            {[Rr]} { foreach n [lrange $w 1 2] { dict lappend kinds $n R } }
            {[Xx]} {
                set nets {}
                foreach t [lrange $w 1 end] { if {[string match *=* $t]} break; lappend nets $t }
                foreach n [lrange $nets 0 end-1] { dict lappend kinds $n X }
                # A three-terminal device (r0 r1 substrate): a resistor.
                if {[llength $nets] == 4} { lappend resistors [lrange $nets 0 1] }
            }
        }
    }
    set floating {}
    dict for {n k} $kinds { if {[lsort -unique $k] eq "C"} { lappend floating $n } }
    if {![llength $floating]} { return 0 }
    set bodies [dict create]; set subnet [dict create]; set bodysub [dict create]
    foreach line [split [flow::slurp $extfile] \n] {
        if {![string match "device rsubckt *" $line]} continue
        set q [regexp -all -inline {"[^"]*"} $line]
        if {[llength $q] < 4} continue
        dict set bodies [string tolower [string trim [lindex $q 1] \"]] \
            [lmap t [list [lindex $q 2] [lindex $q 3]] { string tolower [string trimright [string trim $t \"] #] }]
        dict set subnet [string tolower [string trim [lindex $q 1] \"]] [string tolower [string trim [lindex $q 0] \"]]
    }
    # Each floating node: the resistor line whose terminals are its body's.
    set spread [dict create]
    foreach f $floating {
        set key [string tolower [pex::net $f]]
        if {![dict exists $bodies $key]} { error "pex: node $f has nothing but capacitors and is no resistor's body" }
        set want [lsort [dict get $bodies $key]]
        set hit {}
        foreach r $resistors {
            if {[lsort [lmap n $r { string tolower [string trimright [pex::net $n] #] }]] eq $want} { set hit $r; break }
        }
        if {$hit eq ""} { error "pex: no resistor between [dict get $bodies $key] for the body $f" }
        dict set spread $f [list [list [lindex $hit 0] 0.5] [list [lindex $hit 1] 0.5]]
        dict set bodysub $f [dict get $subnet $key]
    }
    set out {}
    foreach line $lines {
        # (Magic writes a capacitor of nothing as a bare 0; a value in
        # any unit reads, pex::cap_line.)
        lassign [pex::cap_line $line $file] n a b f rest
        if {$f ne "" && ([dict exists $spread $a] || [dict exists $spread $b])} {
            if {$dropsub && (([dict exists $bodysub $a] && [pex::net $b] eq [dict get $bodysub $a])
                             || ([dict exists $bodysub $b] && [pex::net $a] eq [dict get $bodysub $b]))} continue
            set v [expr {$f*1e15}]
            set ea [expr {[dict exists $spread $a] ? [dict get $spread $a] : [list [list $a 1.0]]}]
            set eb [expr {[dict exists $spread $b] ? [dict get $spread $b] : [list [list $b 1.0]]}]
            set i 0
            foreach pa $ea {
                foreach pb $eb {
                    lassign $pa na wa; lassign $pb nb wb
                    if {$na eq $nb} continue
                    lappend out [format "%s_%d %s %s %.6gf%s" $n [incr i] $na $nb [expr {$v*$wa*$wb}] $rest]
                }
            }
            continue
        }
        lappend out $line
    }
    flow::spit $file [join $out \n]
    return [llength $floating]
}

# A net as pexcheck compares it: extresist's ".tN"/".nN" sub-node
# suffixes stripped; a net inside a subcell (the flattened extraction's
# <instance>.<net>, the flattened schematic's the same) by its local name
# after "~", so the layout's instance names need not be the schematic's.
proc pex::netkey {node} {
    set n [pex::net $node]
    if {[string first . $n] >= 0} { return "~[lindex [split $n .] end]" }
    return $n
}
# A device as pex::align groups it: model, L, gate net and the drain/source
# nets (fingers and parallel units of one schematic device share a key);
# map renames a layout instance (the first part of an inner net's name) to
# the schematic's.
proc pex::key {device {map {}}} {
    set rename {{map node} {
        set n [pex::net $node]
        set parts [split $n .]
        if {[llength $parts] > 1 && [dict exists $map [lindex $parts 0]]} {
            set n [join [lreplace $parts 0 0 [dict get $map [lindex $parts 0]]] .]
        }
        return $n
    }}
    dict with device {
        list [string tolower $model] $l [apply $rename $map $g] \
            [lsort [list [apply $rename $map $d] [apply $rename $map $s]]]
    }
}
# The layout's instance names against the schematic's: each instance of the
# flattened extraction (the first part of its inner nets' names) is the
# schematic instance under whose name most of its devices find their key.
proc pex::instance_map {sch ext} {
    set keys [lmap d $sch { pex::key $d }]
    set prefix {{devs} {
        set out {}
        foreach d $devs {
            foreach t {d g s} {
                set parts [split [pex::net [dict get $d $t]] .]
                if {[llength $parts] > 1} { lappend out [lindex $parts 0] }
            }
        }
        lsort -unique $out
    }}
    set map [dict create]
    foreach p [apply $prefix $ext] {
        set best ""; set score 0
        foreach q [apply $prefix $sch] {
            set n 0
            foreach e $ext { if {[pex::key $e [dict create $p $q]] in $keys} { incr n } }
            if {$n > $score} { set best $q; set score $n }
        }
        if {$best ne ""} { dict set map $p $best }
    }
    return $map
}

# Give each extracted transistor its schematic name and put them in the
# schematic's order. The layout labels every net, so a device is known by
# model, L, gate net and drain/source nets; the extracted devices of one
# key must add up to the schematic's W times m of that key, each with the
# schematic's W (a unit or finger of another width simulates differently:
# the models are binned by W). A device drawn as fingers or units gives
# several: X<name>_1, _2, ...; one drawn whole keeps X<name>. Same order
# and names mean the mismatch Monte Carlo draws the same deviation for the
# same device in the schematic and a layout that draws it whole (ngspice
# draws in instance order). Other devices (resistors, capacitors) stay as
# extracted.
proc pex::align {file lvs} {
    set sch [flow::flat_devices $lvs]
    set ext [flow::devices $file]
    set map [pex::instance_map $sch $ext]
    set groups [dict create]; set want [dict create]; set unit [dict create]
    foreach sd $sch {
        set k [pex::key $sd]
        dict lappend groups $k $sd
        dict set want $k [expr {[pex::dget $want $k] + [dict get $sd w]*[dict get $sd m]}]
        dict lappend unit $k [dict get $sd w]
    }
    set have [dict create]
    foreach e $ext {
        set k [pex::key $e $map]
        if {![dict exists $groups $k]} { error "pex: extracted device [dict get $e name] $k matches no schematic device (instances $map)" }
        if {[dict get $e w] ni [dict get $unit $k]} {
            error "pex: extracted device [dict get $e name] $k has W [dict get $e w] um, the schematic's units [lsort -unique [dict get $unit $k]] um"
        }
        dict lappend have $k $e
    }
    set lines {}
    dict for {k sds} $groups {
        set es [expr {[dict exists $have $k] ? [dict get $have $k] : {}}]
        set wsum 0.0
        foreach e $es { set wsum [expr {$wsum + [dict get $e w]}] }
        if {abs($wsum - [dict get $want $k]) > 1e-6} {
            error "pex: schematic device(s) [lmap d $sds { dict get $d name }] $k: W x m [dict get $want $k] um, extracted [llength $es] device(s) of W [format %g $wsum] um"
        }
        set base [dict get [lindex $sds 0] dev]
        if {[llength $es] == 1 && [llength $sds] == 1 && [dict get [lindex $sds 0] m] == 1} {
            lappend lines [regsub {^\S+} [dict get [lindex $es 0] line] X$base]
            continue
        }
        set i 0
        foreach e $es { lappend lines [regsub {^\S+} [dict get $e line] X${base}_[incr i]] }
    }
    # Drop the extracted transistor lines (and their continuations) and put
    # the renamed ones, in schematic order, right after the .subckt line.
    set mos [lmap e $ext { dict get $e name }]
    set text [regsub -all {\n\+} [flow::slurp $file] " "]
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(X\S+)} $line -> n] && $n in $mos} continue
        lappend kept $line
        if {[regexp -nocase {^\.subckt } $line]} { lappend kept {*}$lines }
    }
    flow::spit $file [join $kept \n]
    return $map
}

# Magic numbers and orders the parasitic elements differently from run to
# run (hash order): sort the R and C lines by what they connect and their
# value, and number them again, so one layout always gives one netlist (and
# the results made from it stay fresh when the extraction is only re-run).
proc pex::canonical {file} {
    set lines [split [flow::slurp $file] \n]
    set rc {}
    set out {}
    set at -1
    foreach line $lines {
        if {[regexp -nocase {^([RC])\S*\s+(.*)$} $line -> kind rest]} {
            if {$at < 0} { set at [llength $out] }
            lappend rc [list [string toupper $kind] $rest]
            continue
        }
        lappend out $line
    }
    if {$at < 0} return
    set n [dict create R 0 C 0]
    set sorted {}
    foreach e [lsort -index 1 [lsort -index 0 $rc]] {
        lassign $e kind rest
        dict incr n $kind
        lappend sorted "$kind[dict get $n $kind] $rest"
    }
    flow::spit $file [join [linsert $out $at {*}$sorted] \n]
}

flow::main {
    flow::setup $argv
    set kit [flow::opt kit]; set block [flow::opt block]
    set lay [flow::dir layout]
    if {![file exists [file join $lay $block.mag]]} { error "pex: no $lay/$block.mag (run the layout step)" }
    file delete -force [file join [flow::dir pex] results.tcl]
    # Expected pins: the schematic's, when its netlist is there.
    set sch [file join [flow::opt build] $kit $block netlist ${block}_lvs.spice]
    set want [expr {[file exists $sch] ? [lsort [flow::subckt_pins $sch $block]] : ""}]
    flow::inputs [list {*}[glob -nocomplain -directory $lay *.mag] $sch] [list [file join $lay results.tcl] [file join [flow::dir netlist] results.tcl]]
    set res [dict create corners [pex::corners $kit]]
    set bad {}
    foreach rc [pex::corners $kit] {
        set dir [flow::dir pex $rc]
        set style [kit::extract_style $rc]
        set f [pex::extract $dir $lay $block $style]
        set pins [flow::subckt_pins $f $block]
        set n [pex::census $f]
        dict for {k x} $n { dict set res ${rc}_$k $x }
        if {$want ne "" && [lsort $pins] ne $want} { lappend bad "$rc: pins {$pins}, schematic {$want}" }
        if {[dict get $n r] == 0 || [dict get $n c] == 0} { lappend bad "$rc: no parasitic R or C" }
        set fixed [pex::fix_substrate_caps $f [file join $dir ${block}_c.spice]]
        set ext [file join $dir ${block}_flat.ext]
        dict set res ${rc}_resistor_bodies [pex::fix_floating_bodies $f $ext]
        pex::fix_floating_bodies [file join $dir ${block}_c.spice] $ext
        dict set res ${rc}_double_counted_fF [format %.3f [expr {$fixed*1e15}]]
        if {[file exists $sch]} { dict set res ${rc}_instances [pex::align $f $sch] }
        pex::canonical $f
        pex::canonical [file join $dir ${block}_c.spice]
        flow::spit $f "* extraction style $style (disar-rc flow/pex.tcl)\n[flow::slurp $f]"
        dict set res ${rc}_style $style
        puts "pex: $rc ($style) $f: [dict get $n devices] devices, [dict get $n r] R, [dict get $n c] C, [format %.2f [expr {$fixed*1e15}]] fF counted twice removed"
    }
    flow::write_results [file join [flow::dir pex] results.tcl] $res
    if {[llength $bad]} { error "pex: [join $bad {; }]" }
}
