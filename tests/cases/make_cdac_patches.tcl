# tests/cases/make_cdac_patches.tcl -- writes the C-DAC's planted layout
# faults (issue 14; the brief's proof list), unified diffs (a/<path>
# b/<path>) against layout/<kit>/cdac.tcl as it is now, into tests/cases/
# (or the folder given).
#   tclsh tests/cases/make_cdac_patches.tcl [folder]
# Run it again when a C-DAC layout script changes (a patch that no longer
# applies fails its test); the test cdac_patches_current fails when the
# committed patches differ from what this script writes.
#
# For each kit:
#   cdac_msb_past_<kit>    the MSB group's (b8) unit drawn larger in the
#       layout's size table, about 10 units (80 LSB) heavier against the
#       lower bits: beyond the calibration range (the redundancy's 64 LSB);
#   cdac_msb_inside_<kit>  the same by about 5 units (40 LSB): inside it;
#   cdac_open_net_<kit>    a stretch of one group's bottom-plate route
#       erased (the anchor `open` the drawing returns): a DAC net opened;
#   cdac_mim_spacing_cut_<kit>  one unit's MIM plate grown toward its
#       neighbour (the anchor `mim`) until their gap is half the MIM's
#       minimum spacing: no short, a spacing cut.
# The two MSB sizes per kit (um): SKY130 2.0 -> 2.04 / 2.02 (C = 2.0 fF/um2
# A + 0.15 fF/um P: +3.8 % / +1.9 % of a unit, 9.8 / 4.9 units of 256);
# SG13G2 2.8 -> 2.855 / 2.83 (1.5 fF/um2, 0.04 fF/um: +3.9 % / +2.1 %,
# 10.0 / 5.4 units).

set top [file normalize [file join [file dirname [info script]] .. ..]]
set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $top tests cases]}]]
file mkdir $out
set msb {sky130 {2.0 2.04 2.02} sg13g2 {2.8 2.855 2.83}}

source [file join $top flow lib.tcl]
source [file join $top tests cases patch_writer.tcl]

foreach {kit sizes} $msb {
    lassign $sizes nominal past inside
    set rel layout/$kit/cdac.tcl
    set text [flow::slurp [file join $top $rel]]
    # (\x7b: the size table's opening brace)
    if {![regexp -line "^(\\s*variable unit_um \x7bb8 )${nominal}( .*)\$" $text line head tail]} {
        error "$rel: no line 'variable unit_um \x7bb8 $nominal ...'"
    }
    foreach {case size units} [list past $past "about 10 units (80 LSB) heavier against the lower bits: beyond the calibration range (64 LSB); after calibration the converter must miss DNL or codes" \
                                  inside $inside "about 5 units (40 LSB) heavier: inside the calibration range; after calibration the converter must meet DNL and codes"] {
        write_patch cdac_msb_${case}_$kit [list \
            "deliberate test bug: the C-DAC's MSB group (b8, 256 units a side) drawn with units of $size um instead of $nominal um ($kit, $rel):" \
            "$units." \
            "Written by tests/cases/make_cdac_patches.tcl (tests/test_cdac.tcl applies it to a copy of the design)."] \
            [design_diff $rel [string map [list $line "$head$size$tail"] $text]]
    }
    # A wrapper of layout::draw: the cell as designed, then the fault where
    # the anchors say.
    set open [string cat $text "\n" {# ---- Deliberate test bug, planted on a copy of the design by
# tests/cases/cdac_open_net_} $kit {.patch: a stretch of one group's
# bottom-plate route erased (the anchor `open`), so some of its units no
# longer reach its pin. layout::draw is wrapped: the cell is drawn as
# designed, then the stretch erased.
rename ::layout::draw ::layout::draw_unpatched
proc ::layout::draw {} {
    set anchors [::layout::draw_unpatched]
    set o [dict get $anchors open]
    lassign [dict get $o box] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase [dict get $o layer]
    puts "test bug: [dict get $o net] opened at [dict get $o box] on [dict get $o layer]"
    return $anchors
}
}]
    write_patch cdac_open_net_$kit [list \
        "deliberate test bug: a DAC net opened in the C-DAC's layout ($kit, $rel): the stretch of one group's bottom-plate" \
        "route that the drawing's anchor `open` names is erased. Expected: LVS fails (cdac_lvs)." \
        "Written by tests/cases/make_cdac_patches.tcl (tests/test_cdac.tcl applies it to a copy of the design)."] \
        [design_diff $rel $open]
    set cut [string cat $text "\n" {# ---- Deliberate test bug, planted on a copy of the design by
# tests/cases/cdac_mim_spacing_cut_} $kit {.patch: one unit's MIM plate grown
# toward its neighbour's (the anchor `mim`) until their gap is half the
# MIM's minimum spacing; the plates stay apart. layout::draw is wrapped:
# the cell is drawn as designed, then the plate grown.
rename ::layout::draw ::layout::draw_unpatched
proc ::layout::draw {} {
    set anchors [::layout::draw_unpatched]
    set m [dict get $anchors mim]
    lassign [dict get $m a] ax1 ay1 ax2 ay2
    lassign [dict get $m b] bx1 by1 bx2 by2
    set grid [kit::get grid_um]
    set half [expr {round([dict get $m space] / 2.0 / $grid) * $grid}]
    if {$by1 >= $ay2} {
        # b above a: a's plate grows up to half the spacing below b.
        box values ${ax1}um ${ay2}um ${ax2}um [format %.3f [expr {$by1 - $half}]]um
    } elseif {$bx1 >= $ax2} {
        box values ${ax2}um ${ay1}um [format %.3f [expr {$bx1 - $half}]]um ${ay2}um
    } else {
        error "test bug: the anchor mim's plates are neither side by side nor one above the other"
    }
    paint [dict get $m layer]
    puts "test bug: MIM gap [dict get $m gap] -> $half um (minimum [dict get $m space]) on [dict get $m layer]"
    return $anchors
}
}]
    write_patch cdac_mim_spacing_cut_$kit [list \
        "deliberate test bug: a MiM spacing cut in the C-DAC's layout ($kit, $rel): the MIM plate of one unit grown toward" \
        "its neighbour's (the drawing's anchor `mim`) until their gap is half the minimum spacing; no short." \
        "Expected: Magic's and KLayout's DRC both report errors (cdac_drc_magic, cdac_drc_klayout)." \
        "Written by tests/cases/make_cdac_patches.tcl (tests/test_cdac.tcl applies it to a copy of the design)."] \
        [design_diff $rel $cut]
}
