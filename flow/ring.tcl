# flow/ring.tcl -- guard-ring check: every transistor gate of the block must
# sit in a hole of a closed ring of one tap type (the kit's ring_layers:
# p-tap), joined edge to edge and at least the tap's minimum width
# everywhere.
#   tclsh flow/ring.tcl -kit sky130 -block latch [-build dir]
# No kit rule asks for a ring (a tap within reach satisfies latch-up rules),
# so this is a layer check of our own, done in Magic:
#   1. flatten the cell and save the flat copy; read its rectangles;
#   2. tap = the kit's ring_layers and every contact built on them, merged
#      (n-tap in a p-tap ring is a hole in it); gates = connected regions of
#      the kit's gate_layers;
#   3. in an empty scratch cell paint a filler over the cell grown by a
#      margin and erase the filler wherever there is tap;
#   4. grow every filler rectangle by a on its left and bottom sides and b
#      on its right and top, a + b = minimum tap width - one grid step: tap
#      narrower than the minimum anywhere, or two pieces that meet only at
#      a corner, no longer separate the inside from the outside (a band of
#      width W keeps W - a - b > 0 only if W >= the minimum);
#   5. select the filler connected to an outside corner and delete it: what
#      is left is the inside of closed rings. A gate with no filler under it
#      is open.
# Connectivity is tile adjacency, so a gap of one grid step still joins the
# inside to the outside. Writes build/<kit>/<block>/ring/results.tcl:
#   gates N, gates_expected (transistors Magic extracts from the same flat
#   layout), gates_schematic (the schematic's, m counted), open_gates K --
#   or `fail` when the check could not run, found no gate, or found another
#   count than the extraction's.

source [file join [file dirname [info script]] lib.tcl]

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set lay [flow::dir layout]
    set dir [flow::dir ring]
    foreach f [list results.tcl ${block}_flat.mag ${block}_ringfill.mag ${block}_ringdev.spice] { file delete -force [file join $dir $f] }
    if {![file exists [file join $lay $block.mag]]} {
        flow::write_results [file join $dir results.tcl] [dict create gates fail open_gates fail]
        error "ring: no $lay/$block.mag (run the layout step)"
    }
    # Subcells too: every .mag the layout step wrote (a hierarchical cell).
    foreach m [glob -nocomplain -directory $lay *.mag] { file copy -force $m [file join $dir [file tail $m]] }
    set schf [file join [flow::opt build] [flow::opt kit] $block netlist ${block}_lvs.spice]
    flow::inputs [list {*}[glob -nocomplain -directory $lay *.mag] $schf] [list [file join $lay results.tcl]]

    set vars ""
    # The filler can be any paint type: the scratch cell holds nothing else.
    set grid [kit::get grid_um]
    set wmin [kit::get tap_min_um]
    set grow_a [expr {round(ceil(($wmin - $grid) / 2.0 / $grid - 1e-9))}]
    set grow_b [expr {round(($wmin - $grid) / $grid) - $grow_a}]
    foreach {k v} [list block $block taps [kit::get ring_layers] gatel [kit::get gate_layers] \
                       filler [kit::get m1_type] margin_um 1.0 grid_um $grid grow_a $grow_a grow_b $grow_b] {
        append vars [list set $k $v] \n
    }
    set body $vars
    append body {
        units internal
        load $block -quiet
        if {[cellname list self] ne $block} { error "could not load $block" }
        # 1. A flat copy, saved so its rectangles can be read.
        flatten ${block}_flat
        load ${block}_flat
        select top cell
        set bbox [box values]
        save ${block}_flat
        # The transistors of the same flat layout as Magic extracts them:
        # the count the gates found below must equal (a layout may draw a
        # schematic device as several fingers, so the schematic's count is
        # no reference; LVS holds the extraction to the schematic).
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o ${block}_ringdev.spice

        # Canonical names of the tap types (with their contacts) and gates.
        set tapc {}
        foreach l $taps { lappend tapc {*}[tech layers *$l] }
        set gatec {}
        foreach l $gatel { lappend gatec {*}[tech layers $l] }

        # Rectangles of the flat .mag in internal units. A file without
        # magscale is in lambda; `tech lambda` gives internal units per lambda.
        lassign [tech lambda] ln ld
        set scale [expr {double($ld) / $ln}]
        set tap {}; set gate {}
        set kind ""
        set f [open ${block}_flat.mag]
        foreach line [split [read $f] \n] {
            if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {$scale * $a / $b}] }
            if {[regexp {^<< (\S+) >>} $line -> sec]} {
                set kind ""
                if {$sec ni {checkpaint labels properties end} && ![catch {tech layers $sec} canon]} {
                    if {$canon in $tapc} { set kind tap } elseif {$canon in $gatec} { set kind gate }
                }
                continue
            }
            if {$kind ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
                lappend $kind [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * $scale)}}]
            }
        }
        close $f
        # Self-check of the scale: the rectangles must lie inside the cell.
        foreach r [concat $tap $gate] {
            lassign $r x1 y1 x2 y2
            if {$x1 < [lindex $bbox 0] || $y1 < [lindex $bbox 1] || $x2 > [lindex $bbox 2] || $y2 > [lindex $bbox 3]} {
                error "ring: rectangle $r outside the cell $bbox (scale $scale wrong?)"
            }
        }

        # 2. Gates: rectangles that touch or overlap form one gate.
        set n [llength $gate]
        for {set i 0} {$i < $n} {incr i} { set comp($i) $i }
        proc root {i} { upvar comp comp; while {$comp($i) != $i} { set i $comp($i) }; return $i }
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $gate $i] a1 b1 a2 b2
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                lassign [lindex $gate $j] c1 d1 c2 d2
                if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                    set comp([root $i]) [root $j]
                }
            }
        }
        set gates [dict create]
        for {set i 0} {$i < $n} {incr i} { dict lappend gates [root $i] [lindex $gate $i] }

        # 3. Filler minus tap, outside region removed.
        select clear
        load ${block}_ringfill
        if {[cellname list self] ne "${block}_ringfill"} { error "no scratch cell: [cellname list self]" }
        set m [expr {round($margin_um / $grid_um)}]
        lassign $bbox x1 y1 x2 y2
        box values [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
        paint $filler
        foreach r $tap {
            box values {*}$r
            erase $filler
        }
        # 4. Read the filler back (save, parse its rectangles) and paint each
        # grown by grow_a (left, bottom) and grow_b (right, top) grid steps:
        # the union of grown rectangles is the filler dilated, i.e. the tap
        # eroded by just under its minimum width.
        save ${block}_ringfill
        set fill {}
        set fs [expr {double($ld) / $ln}]
        set in 0
        set f [open ${block}_ringfill.mag]
        foreach line [split [read $f] \n] {
            if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set fs [expr {$fs * $a / $b}] }
            if {[regexp {^<< (\S+) >>} $line -> sec]} {
                set in [expr {![catch {tech layers $sec} c] && $c eq [tech layers $filler]}]
                continue
            }
            if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> fx1 fy1 fx2 fy2]} {
                lappend fill [lmap v [list $fx1 $fy1 $fx2 $fy2] {expr {round($v * $fs)}}]
            }
        }
        close $f
        if {![llength $fill]} { error "ring: no filler read back from ${block}_ringfill.mag" }
        # Internal units are grid steps here (as for the margin above).
        foreach r $fill {
            lassign $r fx1 fy1 fx2 fy2
            box values [expr {$fx1 - $grow_a}] [expr {$fy1 - $grow_a}] [expr {$fx2 + $grow_b}] [expr {$fy2 + $grow_b}]
            paint $filler
        }
        puts "RING-ERODE [llength $fill] rectangles grown by $grow_a/$grow_b grid steps"
        box values [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x1-$m+1}] [expr {$y1-$m+1}]
        select clear
        select net
        if {[lsearch [lindex [what -list] 0] $filler] < 0 && [lsearch [lindex [what -list] 0] [tech layers $filler]] < 0} {
            error "ring: nothing selected at the outside corner"
        }
        delete
        select clear
        set open 0
        dict for {id rects} $gates {
            lassign [lindex $rects 0] a1 b1 a2 b2
            set cx [expr {($a1+$a2)/2}]; set cy [expr {($b1+$b2)/2}]
            box values $cx $cy [expr {$cx+1}] [expr {$cy+1}]
            select clear
            select area $filler
            set inside [expr {[llength [lindex [what -list] 0]] > 0}]
            select clear
            if {!$inside} {
                incr open
                puts "RING-OPEN-GATE [expr {$cx*$grid_um}] [expr {$cy*$grid_um}]"
            }
        }
        puts "RING-TAPS [llength $tap]"
        puts "RING-GATES [dict size $gates]"
        puts "RING-OPEN $open"
    }
    # A check that cannot finish leaves `fail`, never a count that passes.
    if {[catch {flow::magic $dir ring $body} log]
        || ![regexp {(?n)^RING-GATES (\d+)$} $log -> gates] || ![regexp {(?n)^RING-OPEN (\d+)$} $log -> open]} {
        flow::write_results [file join $dir results.tcl] [dict create gates fail open_gates fail]
        error "ring: no result (see $dir/ring.log): $log"
    }
    regexp {(?n)^RING-TAPS (\d+)$} $log -> taps
    foreach line [regexp -all -inline {(?n)^RING-OPEN-GATE .*$} $log] { puts "  open gate at [lrange $line 1 end] um" }
    # A check that finds no gates, or not the schematic's transistor count
    # (when its netlist is there), cannot pass: open_gates becomes fail.
    set res [dict create gates $gates open_gates $open tap_rects $taps]
    set sch [file join [flow::opt build] [flow::opt kit] $block netlist ${block}_lvs.spice]
    if {[file exists $sch]} {
        # Transistors as flow::devices reads them (X lines, or CDL M lines),
        # each counted m times: printed beside, not judged (fingers).
        dict set res gates_schematic [flow::transistor_count $sch]
    }
    set ext [file join $dir ${block}_ringdev.spice]
    set want [expr {[file exists $ext] ? [llength [flow::devices $ext]] : 0}]
    dict set res gates_expected $want
    if {$gates != $want} {
        puts "ring: found $gates gates, Magic extracts $want transistors from the same layout"
        dict set res open_gates fail
    }
    if {$gates == 0} { dict set res open_gates fail }
    flow::write_results [file join $dir results.tcl] $res
    puts "ring: gates $gates open_gates [dict get $res open_gates] ($dir/results.tcl)"
}
