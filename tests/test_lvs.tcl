# LVS alone must fail on two damaged copies of every laid-out block (the
# latch, the comparator and the C-DAC, both kits): one device's W or L just past the
# tolerance of the kit's netgen set-up, and two ports swapped in the
# subcircuit line. Each case applies one patch of tests/cases/ (written by
# tests/cases/make_lvs_patches.tcl) to a copy of the design and runs the
# unchanged `make lvs` there; its verdict is this test's.
#   lvs_<block>_<kit>_[top_]<w|l>_past_<side>   W or L 1.2 times the
#       tolerance off, wide/narrow or long/short: a property error
#   lvs_<block>_<kit>_[top_]<w|l>_inside_<side> 0.8 times: LVS passes
#   lvs_<block>_<kit>_ports_<a>_<b>     two pins swapped on the symbol: netgen
#       passes, the port-order check fails
#   lvs_<block>_<kit>_symbol_missing, _symbol_garbled: the check that
#       cannot read the symbol fails
# The comparator's device is its first preamplifier's input transistor (a
# subcircuit); top_ is its bias diode MB in the top cell.

# The LVS step's procs (the set-up's tolerance, the symbol's pins) in this
# test's process. flow/lvs.tcl runs nothing when sourced.
proc lvs_load {} { uplevel #0 [list source [file join $t::top flow lvs.tcl]] }

# The spec row that gates a block's LVS.
proc lvs_row {block} { dict get {latch latch_lvs comparator cmp_lvs cdac cdac_lvs} $block }

# What a property patch changes: {key old new symbol}, from its one
# changed W or L line (values in um; SG13G2 writes the u suffix) and the
# instance line of its context (the device's xschem symbol).
proc lvs_patch_change {patch} {
    set minus {}; set plus {}; set sym ""
    foreach line [split [flow::slurp [patch_file $patch]] \n] {
        if {[regexp {^ C \{([^\}]+)\} .*\{name=} $line -> s]} { set sym $s }
        if {[regexp {^-([wWlL])=([0-9.]+)(?:u|e-6)?$} $line -> k v]} { lappend minus $k $v }
        if {[regexp {^\+([wWlL])=([0-9.]+)(?:u|e-6)?$} $line -> k v]} { lappend plus $k $v }
    }
    if {[llength $minus] != 2 || [llength $plus] != 2 || [lindex $minus 0] ne [lindex $plus 0] || $sym eq ""} {
        error "$patch does not change exactly one W or L of one instance"
    }
    list [lindex $minus 0] [lindex $minus 1] [lindex $plus 1] $sym
}

# The patch applied to a copy of the design, `make lvs` run in it; the
# LVS results (the step's own output on the console too).
proc lvs_run {kit block patch} {
    set copy [design_copy [file join $::rundir design] $patch]
    set build [file join $::rundir build]
    set out [make_copy_ok $copy $build KIT=$kit BLOCK=$block lvs]
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(lvs:|  (pin|port order))}] \n]
    set f [file join $build $kit $block lvs results.tcl]
    if {![file exists $f]} { error "no $f" }
    set r [flow::read_results $f]
    puts "verdict [file rootname [file tail $patch]]: mismatches [dict get $r mismatches]"
    return $r
}

# netgen's own verdict is clean: a unique match, no property, net, device
# or pin difference (what the port-order cases must leave untouched).
proc lvs_netgen_clean {r} {
    expr {[dict get $r unique] == 1 && [dict get $r property_errors] == 0 && [dict get $r badnets] == 0
          && [dict get $r badelements] == 0 && [dict get $r pin_diff] == 0}
}

# One property case: the patch held to the set-up's tolerance (1.1..1.3
# times it past, 0.7..0.9 inside: a set-up that moves its tolerance fails
# these until the patches are written again), then LVS on the copy.
# The C-DAC's case changes a MIM capacitor's W; its set-up holds W itself
# (SKY130) or the area netgen derives from W and L (SG13G2): at fixed L the
# area's relative change is W's.
proc lvs_property_case {kit block prop side patch} {
    lvs_load
    kit::load $kit
    lassign [lvs_patch_change $patch] key old new sym
    set class [kit::get [expr {$block eq "cdac" ? "mim" : "nmos"}]]
    expect {[string tolower $key] eq $prop} "$patch to change $prop, not $key"
    expect {[string match *[file rootname [file tail $sym]] $class]} "$patch to change a $class, not $sym"
    set tprop $prop
    if {$block eq "cdac" && [catch {lvs::tolerance $class w}]} { set tprop area }
    set t [lvs::tolerance $class $tprop]
    set ratio [expr {2*abs($new - $old)/($new + $old)/$t}]
    puts [format "%s: %s %s -> %s um, %.3f times the set-up's tolerance %g on %s of %s" $patch $key $old $new $ratio $t $tprop $class]
    if {$side eq "past"} {
        expect {$ratio >= 1.1 && $ratio <= 1.3} "$patch just past the tolerance $t (1.1..1.3 times; regenerate with tests/cases/make_lvs_patches.tcl): $ratio"
    } else {
        expect {$ratio >= 0.7 && $ratio <= 0.9} "$patch just inside the tolerance $t (0.7..0.9 times; regenerate with tests/cases/make_lvs_patches.tcl): $ratio"
    }
    set r [lvs_run $kit $block $patch]
    if {$side eq "past"} {
        expect {[dict get $r property_errors] > 0 && [dict get $r mismatches] > 0} "a property error: $r"
        expect {[spec::judge [lvs_row $block] [dict get $r mismatches]] eq "miss"} "[lvs_row $block] to miss: $r"
        # The connectivity stays: no net, device or pin differs, nor their
        # order. (In the latch, symmetric about its inputs, netgen breaks the
        # symmetry by the property values: the changed device pairs with
        # its mirror image, and the match is no longer unique, its pins
        # "altered to match".)
        expect {[dict get $r badnets] == 0 && [dict get $r badelements] == 0
                && [dict get $r pin_diff] == 0 && [dict get $r port_order] == 0} "the size the only difference: $r"
    } else {
        expect {[dict get $r mismatches] == 0} "LVS clean within the tolerance: $r"
    }
}

foreach kit [kits] {
    foreach {block prefixes pairs} {latch {{}} {inp inn outp outn} comparator {{} top_} {inp inn dout doutb}} {
        set K [list @KIT@ $kit @BLOCK@ $block]
        foreach prefix $prefixes {
            foreach {prop dirs} {w {wide narrow} l {long short}} {
                foreach side {past inside} {
                    foreach dir $dirs {
                        # (not `name`: the harness keeps the test to run in it)
                        set case lvs_${block}_${kit}_${prefix}${prop}_${side}_$dir
                        test $case [string map [list {*}$K @PROP@ $prop @SIDE@ $side @NAME@ $case] {
                            lvs_property_case @KIT@ @BLOCK@ @PROP@ @SIDE@ @NAME@.patch
                        }]
                    }
                }
            }
        }
        # Two pins swapped on the symbol: xschem writes the .subckt line in
        # the symbol's order, the layout keeps its own; netgen matches by
        # name and passes, the port-order check fails.
        foreach {a b} $pairs {
            test lvs_${block}_${kit}_ports_${a}_$b [string map [list {*}$K @A@ $a @B@ $b] {
                set r [lvs_run @KIT@ @BLOCK@ lvs_@BLOCK@_@KIT@_ports_@A@_@B@.patch]
                expect {[lvs_netgen_clean $r]} "netgen alone clean on swapped ports: $r"
                set s [dict get $r ports_schematic]; set l [dict get $r ports_layout]
                expect {[lsearch $s @B@] < [lsearch $s @A@] && [lsearch $l @A@] < [lsearch $l @B@]} "@B@ before @A@ in the schematic's .subckt line only: $r"
                expect {[dict get $r port_order] > 0 && [dict get $r mismatches] == [dict get $r port_order]} "the port order counted: $r"
                expect {[spec::judge [lvs_row @BLOCK@] [dict get $r mismatches]] eq "miss"} "[lvs_row @BLOCK@] to miss: $r"
            }]
        }
        # The symbol missing or its pin list unreadable: the order a parent
        # connects by cannot be checked, so LVS fails though netgen passes.
        foreach {what want} {missing missing:* garbled unreadable:*} {
            test lvs_${block}_${kit}_symbol_$what [string map [list {*}$K @WHAT@ $what @WANT@ $want] {
                set r [lvs_run @KIT@ @BLOCK@ lvs_@BLOCK@_@KIT@_symbol_@WHAT@.patch]
                expect {[lvs_netgen_clean $r]} "netgen alone clean: $r"
                expect {[string match {@WANT@} [dict get $r symbol]]} "the symbol @WHAT@ reported: $r"
                expect {[dict get $r port_order] > 0 && [dict get $r mismatches] > 0} "the port order not passed: $r"
                expect {[spec::judge [lvs_row @BLOCK@] [dict get $r mismatches]] eq "miss"} "[lvs_row @BLOCK@] to miss: $r"
            }]
        }
    }

    # The C-DAC (issue 14): its group b4's units' W just past and just
    # inside the tolerance, wider and narrower; the two top plates swapped
    # on the symbol; the symbol deleted.
    foreach side {past inside} {
        foreach dir {wide narrow} {
            set case lvs_cdac_${kit}_w_${side}_$dir
            test $case [string map [list @KIT@ $kit @SIDE@ $side @NAME@ $case] {
                lvs_property_case @KIT@ cdac w @SIDE@ @NAME@.patch
            }]
        }
    }
    test lvs_cdac_${kit}_ports_topp_topn [string map [list @KIT@ $kit] {
        set r [lvs_run @KIT@ cdac lvs_cdac_@KIT@_ports_topp_topn.patch]
        expect {[lvs_netgen_clean $r]} "netgen alone clean on swapped ports: $r"
        set s [dict get $r ports_schematic]; set l [dict get $r ports_layout]
        expect {[lsearch $s topn] < [lsearch $s topp] && [lsearch $l topp] < [lsearch $l topn]} "topn before topp in the schematic's .subckt line only: $r"
        expect {[dict get $r port_order] > 0 && [spec::judge cdac_lvs [dict get $r mismatches]] eq "miss"} "cdac_lvs to miss on the port order: $r"
    }]
    test lvs_cdac_${kit}_symbol_missing [string map [list @KIT@ $kit] {
        set r [lvs_run @KIT@ cdac lvs_cdac_@KIT@_symbol_missing.patch]
        expect {[lvs_netgen_clean $r]} "netgen alone clean: $r"
        expect {[string match missing:* [dict get $r symbol]] && [spec::judge cdac_lvs [dict get $r mismatches]] eq "miss"} "the symbol missing fails cdac_lvs: $r"
    }]

    # A device size inside a subcircuit: one trim capacitor's W 5 % wide in
    # the schematic. Where the layout keeps the hierarchy (SG13G2), netgen
    # lists the pair under that subcircuit only, not under the top or in
    # the final verdict: LVS must still count it.
    test lvs_comparator_${kit}_trim_w_wide [string map [list @KIT@ $kit] {
        set r [lvs_run @KIT@ comparator lvs_comparator_@KIT@_trim_w_wide.patch]
        expect {[dict get $r property_errors] > 0} "a property error: $r"
        expect {[spec::judge cmp_lvs [dict get $r mismatches]] eq "miss"} "LVS to fail on the width: $r"
    }]
}

# The symbol's pin list as the LVS step reads it: the kits' symbols give
# the orders of the blocks' .subckt lines, and each way of garbling one,
# written here, is refused; then the three orders held pairwise.
test lvs_symbol_pins_read {
    lvs_load
    foreach kit [kits] {
        foreach {block want} {latch {vdd vss clk inp inn outp outn}
                              comparator {vdd vss ibias clk inp inn trim0 trim1 trim2 trim3 trim4 dout doutb}} {
            set pins [lvs::symbol_pins [file join $t::top xschem $kit $block.sym]]
            expect {$pins eq $want} "$kit $block.sym pins in the order $want: $pins"
        }
    }
    set good [flow::slurp [file join $t::top xschem sky130 latch.sym]]
    set f [file join $::rundir x.sym]
    set garbles [list \
        "a pin without a name"   [list "\{name=inn dir=in\}" "\{dir=in\}"] \
        "a pin twice"            [list "\{name=inn dir=in\}" "\{name=inp dir=in\}"] \
        "attributes not ended"   [list "\{name=outn dir=out\}" "\{name=outn dir=out"] \
        "attributes over a line" [list "\{name=inn dir=in\}" "\{name=inn\ndir=in\}"] \
        "a coordinate"           [list "B 5 -102.5 37.5 -97.5 42.5" "B 5 -102.5 37.5 -97.5 x"] \
        "sim_pinnumber"          [list "\{name=inn dir=in\}" "\{name=inn dir=in sim_pinnumber=1\}"] \
        "no pin box"             [list "B 5 " "B 4 "]]
    foreach {what map} $garbles {
        set bad [string map $map $good]
        expect {$bad ne $good} "the garble '$what' changed the symbol"
        flow::spit $f $bad
        set rc [catch {lvs::symbol_pins $f} e]
        expect {$rc && [string match unreadable:* $e]} "a symbol with $what refused: $e"
        puts "$what: $e"
    }
    set rc [catch {lvs::symbol_pins [file join $::rundir none.sym]} e]
    expect {$rc && [string match missing:* $e]} "a missing symbol refused: $e"
    set p {vdd vss clk inp inn outp outn}
    set q {vdd vss clk inn inp outp outn}
    foreach {lay sch sym n} [list $p $p $p 0 $p $q $q 2 $q $p $p 2 $p $p $q 2 $q $q $q 0] {
        lassign [lvs::port_order $lay $sch $sym ""] got lines
        expect {$got == $n} "layout $lay, schematic $sch, symbol $sym: $n pairs differ, got $got"
    }
    expect {[lindex [lvs::port_order $p $p {} "missing: x"] 0] == 2} "an unread symbol counts"
}

# The tolerance the cases are held to is the kit's set-up's: read from the
# set-up file as netgen runs it, it moves when the set-up does, and a
# set-up this reader cannot follow or that gives no tolerance is an error.
test lvs_tolerance_from_setup {
    lvs_load
    foreach kit [kits] {
        kit::load $kit
        set class [kit::get nmos]
        foreach prop {w l} {
            set t [lvs::tolerance $class $prop]
            puts "$kit $class $prop: $t"
            expect {$t > 0 && $t < 0.1} "a tolerance for $prop of $class: $t"
        }
        set text [flow::slurp [kit::get netgen_setup]]
        set f [file join $::rundir $kit-setup.tcl]
        # The MOS block's tolerance doubled: the reader follows it.
        set moved [string map [list "tolerance {w 0.01} {l 0.01}" "tolerance {w 0.02} {l 0.03}"] $text]
        expect {$moved ne $text} "the $kit set-up has the MOS tolerance line"
        flow::spit $f $moved
        dict set kit::facts netgen_setup $f
        expect {[lvs::tolerance $class w] == 0.02 && [lvs::tolerance $class l] == 0.03} "the moved tolerance read"
        # Without a tolerance line, and with a command the reader does not know.
        flow::spit $f [regsub -all {tolerance \{w [0-9.]+\} \{l [0-9.]+\}} $text {tolerance}]
        set rc [catch {lvs::tolerance $class w} e]
        expect {$rc} "no tolerance for $class is an error: $e"
        flow::spit $f "$text\nnosuchcommand 1\n"
        set rc [catch {lvs::tolerance $class w} e]
        expect {$rc && [string match *nosuchcommand* $e]} "an unknown set-up command is an error: $e"
    }
}

# The committed patches are what the generator writes from the design and
# the set-ups as they are now (the same files, byte for byte).
test lvs_patches_current {
    puts "[patches_current make_lvs_patches.tcl lvs_*.patch] patches current"
}
