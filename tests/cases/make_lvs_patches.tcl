# tests/cases/make_lvs_patches.tcl -- writes deliberate test bugs: the
# planted faults of tests/test_lvs.tcl, unified diffs (a/<path> b/<path>)
# against the schematics and symbols as they are now, into tests/cases/
# (or the folder given).
#   tclsh tests/cases/make_lvs_patches.tcl [folder]
# Run it again when a schematic the patches touch changes (a patch that
# no longer applies fails its test) or when a kit's netgen set-up changes
# its tolerance (the tests hold each patch to the set-up's tolerance and
# fail when it no longer sits just past or just inside it); commit what
# it writes. The test lvs_patches_current fails when the committed
# patches differ from what this script writes.
#
# For each kit and laid-out block, on one NMOS of the block:
#   <case>_w_past_wide, _w_past_narrow, _l_past_long, _l_past_short:
#     the schematic's W or L moved to 1.2 times netgen's tolerance (LVS
#     must report a property error);
#   <case>_w_inside_wide ... _l_inside_short: moved to 0.8 times it (LVS
#     must pass).
# netgen calls a and b equal while 2|a-b|/(a+b) <= tolerance, so the new
# value is old * (1 + r t/2) / (1 - r t/2) (or its inverse), rounded to
# 1 nm; the script refuses a value whose ratio r lands outside 1.1..1.3
# (past) or 0.7..0.9 (inside) after rounding. The layout is never changed.
# The devices: the latch's input transistor M1; the comparator's first
# preamplifier's input transistor M1 (a subcircuit: netgen lists its
# property errors under the subcircuit where the layout keeps the
# hierarchy) and its bias diode MB (the top cell).
# The symbols (the order a parent's instance line connects by):
#   <block>_<kit>_ports_<a>_<b>: two pins' names swapped on the block's
#     symbol, so xschem writes the .subckt line with b before a while the
#     layout keeps a before b;
#   <block>_<kit>_symbol_missing: the symbol deleted;
#   <block>_<kit>_symbol_garbled: one pin box's attributes left without
#     their closing brace.
# And lvs_comparator_<kit>_trim_w_wide: a trim capacitor's W (Cp0 of
# trim.sch, a subcircuit) 5 % wide (rounded to 1 nm), the planted fault
# issue 8 added.
# The C-DAC (issue 14): the units of group b4 (C4[15:0], 16 units a side,
# in cdac_half.sch, used on both sides) W wider and narrower by 1.2 (past)
# and 0.8 (inside) times the tolerance the kit's set-up gives its MIM: W
# itself on SKY130 (tolerance {w 0.01}), the area on SG13G2 (netgen
# derives area and perimeter and compares those; the area moves with W at
# fixed L). A group of a size no other group has: netgen merges each
# group's parallel units into one device, and where two groups look alike
# (b0 and bx one unit each, br and b3 eight) it resolves them by their
# properties, so a size changed there reads as a swapped connection, not
# as the property error this case is about;
# lvs_cdac_<kit>_ports_topp_topn (the two top plates swapped on the
# symbol) and lvs_cdac_<kit>_symbol_missing.

set top [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $top flow lvs.tcl]
set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $top tests cases]}]]
file mkdir $out

source [file join $top tests cases patch_writer.tcl]

# The attribute block of instance dev in a schematic's text, and within it
# the line key=value (key W/w or L/l); returns {line value_um unit}.
proc inst_value {text dev prop} {
    if {![regexp "\\{name=$dev\\n(\[^\}\]*)\\}" $text -> attrs]} { error "no instance $dev" }
    if {![regexp -line "^(\[[string toupper $prop][string tolower $prop]\])=(\[0-9.\]+)(u?)\$" $attrs line key v unit]} {
        error "no $prop of $dev"
    }
    list $line $key $v $unit
}
proc um_text {v} {
    set s [format %.3f $v]
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    return $s
}

# One property case: returns nothing, writes the patch.
proc prop_case {kit block rel dev prop side dir name what} {
    global top
    set class [kit::get nmos]
    set t [lvs::tolerance $class $prop]
    set r [dict get {past 1.2 inside 0.8} $side]
    set text [flow::slurp [file join $top $rel]]
    lassign [inst_value $text $dev $prop] line key v unit
    set k [expr {(1 + $r*$t/2) / (1 - $r*$t/2)}]
    if {$dir in {narrow short}} { set k [expr {1/$k}] }
    set new [um_text [expr {$v * $k}]]
    set pd [expr {2*abs($new - $v)/($new + $v)}]
    set got [expr {$pd / $t}]
    if {$got < $r - 0.1 || $got > $r + 0.1} {
        error "$name: $v -> $new is [format %.3f $got] times the tolerance, not about $r: choose a larger device"
    }
    # The line changes inside this instance's attributes only.
    set at [string first "\{name=$dev\n" $text]
    set end [string first "\}" $text $at]
    set blk [string range $text $at $end]
    set blk2 [string map [list "\n$line\n" "\n$key=$new$unit\n"] $blk]
    if {$blk2 eq $blk} { error "$name: nothing changed" }
    set edited [string replace $text $at $end $blk2]
    set verdict [expr {$side eq "past" ? "LVS must fail on a property error." : "LVS must still pass."}]
    set header [list \
        "deliberate test bug: $what $dev ($kit, $rel): schematic $key $v -> $new um\
 (the layout is not changed): 2|a-b|/(a+b) = [format %.3f [expr {100*$pd}]] %, [format %.2f $got] times the\
 tolerance [format %g [expr {100*$t}]] % that the kit's netgen set-up gives $prop of $class. $verdict" \
        "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."]
    write_patch $name $header [design_diff $rel $edited]
}

# Two pins of a symbol swapped: the names on their pin boxes and their
# text labels exchanged, so the pin list (file order) has b before a.
proc swap_pins {text a b} {
    set map [list "\{name=$a " "\{name=@B@ " "\{name=$b " "\{name=@A@ " "T \{$a\} " "T \{@B@\} " "T \{$b\} " "T \{@A@\} "]
    set t [string map $map $text]
    set t [string map [list @A@ $a @B@ $b] $t]
    if {$t eq $text} { error "no pins $a $b" }
    return $t
}

foreach kit {sky130 sg13g2} {
    kit::load $kit
    set blocks [list \
        latch      [list latch.sch M1 "" "the latch's input transistor"] \
        comparator [list preamp1.sch M1 "" "the comparator's first preamplifier (a subcircuit): its input transistor" \
                         comparator.sch MB top_ "the comparator's top cell: its bias diode"]]
    foreach {block devs} $blocks {
        foreach {file dev prefix what} $devs {
            set rel xschem/$kit/$file
            foreach {prop dirs} {w {wide narrow} l {long short}} {
                foreach side {past inside} {
                    foreach dir $dirs {
                        prop_case $kit $block $rel $dev $prop $side $dir lvs_${block}_${kit}_${prefix}${prop}_${side}_$dir $what
                    }
                }
            }
        }
        set rel xschem/$kit/$block.sym
        set sym [flow::slurp [file join $top $rel]]
        set pairs [dict get {latch {inp inn outp outn} comparator {inp inn dout doutb}} $block]
        foreach {a b} $pairs {
            write_patch lvs_${block}_${kit}_ports_${a}_$b [list \
                "deliberate test bug: the $block symbol ($kit, $rel) with pins $a and $b swapped: xschem writes the\
 .subckt line in the symbol's pin order ($b before $a) while the layout keeps $a before $b. netgen matches ports\
 by name and passes; the LVS step's port-order check must fail." \
                "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
                [design_diff $rel [swap_pins $sym $a $b]]
        }
        write_patch lvs_${block}_${kit}_symbol_missing [list \
            "deliberate test bug: the $block symbol ($kit, $rel) deleted: xschem then orders the .subckt line by the\
 schematic's pin instances and netgen passes; the LVS step cannot check the order a parent connects by and must fail." \
            "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
            [design_diff $rel -]
        set garbled [string map [list "\{name=inn dir=in\}" "\{name=inn dir=in"] $sym]
        if {$garbled eq $sym} { error "$rel: no pin box of inn" }
        write_patch lvs_${block}_${kit}_symbol_garbled [list \
            "deliberate test bug: the $block symbol ($kit, $rel) with the attributes of pin inn left without their\
 closing brace: the LVS step cannot read the symbol's pin list and must fail." \
            "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
            [design_diff $rel $garbled]
    }
    # The trim capacitor of issue 8's planted fault: Cp0's W 5 % wide.
    set rel xschem/$kit/trim.sch
    set text [flow::slurp [file join $top $rel]]
    lassign [inst_value $text Cp0 w] line key v unit
    set new [um_text [expr {$v * 1.05}]]
    set at [string first "\{name=Cp0\n" $text]
    set end [string first "\}" $text $at]
    set edited [string replace $text $at $end [string map [list "\n$line\n" "\n$key=$new$unit\n"] [string range $text $at $end]]]
    write_patch lvs_comparator_${kit}_trim_w_wide [list \
        "deliberate test bug: the comparator's trim capacitor Cp0 ($kit, $rel, a subcircuit): schematic $key $v -> $new um,\
 [format %.1f [expr {100*($new/$v - 1)}]] % wide (the layout is not changed). LVS must fail on a property error (where\
 the layout keeps the hierarchy, netgen lists it under the subcircuit only)." \
        "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
        [design_diff $rel $edited]
}

# The C-DAC's cases (see the head). The value as the schematic writes it:
# um on SKY130 (W=2), metres on SG13G2 (w=2.8e-6).
proc cdac_value {text dev} {
    set at [string first "\{name=$dev\n" $text]
    if {$at < 0} { error "no instance $dev" }
    set attrs [string range $text $at [string first "\}" $text $at]]
    if {![regexp -line {^([Ww])=([0-9.]+)(e-6)?$} $attrs line key v exp]} { error "no W of $dev" }
    list $line $key $v $exp
}
foreach kit {sky130 sg13g2} {
    kit::load $kit
    set class [kit::get mim]
    set prop [expr {[catch {lvs::tolerance $class w}] ? "area" : "w"}]
    set t [lvs::tolerance $class $prop]
    set rel xschem/$kit/cdac_half.sch
    set text [flow::slurp [file join $top $rel]]
    set dev {C4[15:0]}
    lassign [cdac_value $text $dev] line key v exp
    foreach side {past inside} {
        foreach dir {wide narrow} {
            set r [dict get {past 1.2 inside 0.8} $side]
            set k [expr {(1 + $r*$t/2) / (1 - $r*$t/2)}]
            if {$dir eq "narrow"} { set k [expr {1/$k}] }
            set new [um_text [expr {$v * $k}]]
            set got [expr {2*abs($new - $v)/($new + $v) / $t}]
            if {$got < $r - 0.1 || $got > $r + 0.1} { error "cdac $kit $side $dir: $v -> $new is [format %.3f $got] times the tolerance" }
            set at [string first "\{name=$dev\n" $text]
            set end [string first "\}" $text $at]
            set blk [string range $text $at $end]
            set blk2 [string map [list "\n$line\n" "\n$key=$new$exp\n"] $blk]
            if {$blk2 eq $blk} { error "cdac $kit: nothing changed" }
            set name lvs_cdac_${kit}_w_${side}_$dir
            write_patch $name [list \
                "deliberate test bug: the C-DAC's group b4, $dev ($kit, $rel, 16 units on each side): schematic $key $v -> $new um\
 (the layout is not changed), [format %.2f $got] times the tolerance [format %g [expr {100*$t}]] % that the kit's netgen set-up\
 gives $prop of $class. [expr {$side eq "past" ? "LVS must fail on a property error." : "LVS must still pass."}]" \
                "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
                [design_diff $rel [string replace $text $at $end $blk2]]
        }
    }
    set rel xschem/$kit/cdac.sym
    set sym [flow::slurp [file join $top $rel]]
    write_patch lvs_cdac_${kit}_ports_topp_topn [list \
        "deliberate test bug: the cdac symbol ($kit, $rel) with pins topp and topn swapped: xschem writes the\
 .subckt line in the symbol's pin order (topn before topp) while the layout keeps topp before topn. netgen matches ports\
 by name and passes; the LVS step's port-order check must fail." \
        "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
        [design_diff $rel [swap_pins $sym topp topn]]
    write_patch lvs_cdac_${kit}_symbol_missing [list \
        "deliberate test bug: the cdac symbol ($kit, $rel) deleted: xschem then orders the .subckt line by the\
 schematic's pin instances and netgen passes; the LVS step cannot check the order a parent connects by and must fail." \
        "Written by tests/cases/make_lvs_patches.tcl (tests/test_lvs.tcl applies it to a copy of the design)."] \
        [design_diff $rel -]
}
