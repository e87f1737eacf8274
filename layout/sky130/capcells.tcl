# layout/sky130/capcells.tcl -- drawing procs of the SKY130 C-DAC (sourced
# by layout/sky130/cdac.tcl inside a Magic session, kit loaded). Namespace
# `capcells`; microns everywhere, snapped to the kit's grid.
#
# What is here: paint in microns with an optional mirror about a vertical
# axis (the C-DAC's n side is the p side's mirror image, drawn by the same
# code), the unit cell (a MIM unit on its metal3 lower plate, as a working
# unit or as a dummy tied to vss), via cuts and stacks, the p-tap ring,
# labels. The floorplan (where each cell goes, the routes) is cdac.tcl's.

namespace eval capcells {
    variable grid 0.005
    # Mirror axis (x, um) of the side being drawn; "" draws as given.
    variable axis ""
    variable T
    variable R
}

proc capcells::init {} {
    variable T; variable R; variable grid; variable axis
    set T [kit::get mim_types]
    set R [kit::get mim_rules_um]
    set grid [kit::get grid_um]
    set axis ""
}
proc capcells::t {role} { variable T; expr {[dict exists $T $role] ? [dict get $T $role] : $role} }
proc capcells::r {key} { variable R; dict get $R $key }

# Snap to the grid (sums of rule values pick up float dust).
proc capcells::g {v} {
    variable grid
    set s [format %.4f [expr {round($v / $grid) * $grid}]]
    set s [string trimright [string trimright $s 0] .]
    expr {$s eq "-0" || $s eq "" ? 0 : $s}
}
proc capcells::iu {um} { variable grid; return [expr {round($um / $grid)}]i }
# x as drawn: mirrored about the axis while a mirrored side is drawn.
proc capcells::mx {x} {
    variable axis
    if {$axis eq ""} { return [g $x] }
    g [expr {2.0*$axis - $x}]
}
# A rectangle in the side's own coordinates, as drawn: {x1 y1 x2 y2}.
proc capcells::drawn {x1 y1 x2 y2} {
    set a [mx $x1]; set b [mx $x2]
    list [g [expr {min($a,$b)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($a,$b)}]] [g [expr {max($y1,$y2)}]]
}
proc capcells::box_um {x1 y1 x2 y2} {
    lassign [drawn $x1 $y1 $x2 $y2] a b c d
    box values [iu $a] [iu $b] [iu $c] [iu $d]
}
proc capcells::paint_um {role x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint [t $role]
}
# A rectangle w x h centred at (x, y).
proc capcells::rect_c {role x y w h} {
    paint_um $role [g [expr {$x-$w/2.0}]] [g [expr {$y-$h/2.0}]] [g [expr {$x+$w/2.0}]] [g [expr {$y+$h/2.0}]]
}

# ---- vias ---------------------------------------------------------------
# Magic draws via1, via2, via3 and mimcc with their metal border: a via1
# of 0.26 (0.15 cut + 2 x 0.055), via2 0.28 (0.2 + 2 x 0.04), via3 and
# mimcc 0.32 (0.2 + 2 x 0.06); one such square is one cut.
proc capcells::via1_size {} { g [expr {[r via1] + 2*[r via1_enc]}] }
proc capcells::via2_size {} { g [expr {[r via2] + 2*[r via2_m2_enc]}] }
proc capcells::via3_size {} { g [expr {[r via3] + 2*[r via3_m3_enc]}] }
proc capcells::via1_at {x y} { set s [via1_size]; rect_c via1 $x $y $s $s }
proc capcells::via2_at {x y} { set s [via2_size]; rect_c via2 $x $y $s $s }
proc capcells::via3_at {x y} { set s [via3_size]; rect_c via3 $x $y $s $s }
proc capcells::mimcc_at {x y} { set s [via3_size]; rect_c mimcc $x $y $s $s }

# li -> metal3 at one point (the ring's ties to the vss metal3): mcon on
# the ring's li, metal1 and metal2 pads sized for the enclosures (mcon
# 0.03/0.06, via1 0.055/0.085, via2 0.04/0.085), the metal3 the caller's.
proc capcells::stack_li_m3 {x y} {
    rect_c mcon $x $y 0.17 0.17
    rect_c m1 $x $y 0.26 0.32
    via1_at $x $y
    rect_c m1 $x $y 0.26 0.32
    rect_c m2 $x $y 0.32 0.26
    via2_at $x $y
    rect_c m2 $x $y 0.37 0.28
    rect_c m3 $x $y 0.33 0.33
}

# ---- the unit cell --------------------------------------------------------
# One cell centred at (x, y): the metal3 lower plate, a fixed 2*px x 2*py
# whatever the MIM's size (the pitch is drawn for the largest unit, so a
# unit resized within that room keeps every rule), the MIM (capm) of side
# s centred on it, one mimcc contact. kind unit: the contact in the MIM's
# middle, under the caller's metal4 stripe; the plate is reached from
# below by the router's via2. kind dummy: the plate grown past the cell's
# edges by ext ({left right bottom top} um, so it joins the vss metal3
# around it), the contact moved off the centre line by dummy_cdy (up, or
# down when cdir is -1: clear of a stripe that crosses the dummy at its
# centre line, see dummy_cdy) and a metal4 pad from it to a via3 down onto
# the plate's own margin: both plates on vss.
# Returns the MIM's rectangle as drawn.
proc capcells::unit {kind x y s px py {ext {0 0 0 0}} {cdir 1}} {
    set h [expr {$s/2.0}]
    if {$kind eq "dummy"} {
        lassign $ext el er eb et
        paint_um m3 [g [expr {$x-$px-$el}]] [g [expr {$y-$py-$eb}]] [g [expr {$x+$px+$er}]] [g [expr {$y+$py+$et}]]
    } else {
        paint_um m3 [g [expr {$x-$px}]] [g [expr {$y-$py}]] [g [expr {$x+$px}]] [g [expr {$y+$py}]]
    }
    paint_um mim [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]
    if {$kind eq "dummy"} {
        set yc [g [expr {$y + $cdir*[dummy_cdy $s]}]]
        mimcc_at $x $yc
        # The via3 on the plate's margin: clear of the largest MIM by
        # capm.5 (0.14 cut to capm) with room to spare, inside the plate
        # by via3.5; the pad is the contact and via3 with m4.3's 0.065.
        set xv [g [expr {$x + [dummy_via_dx $px]}]]
        via3_at $xv $yc
        set w [dummy_pad_w]
        paint_um m4 [g [expr {$x - $w/2.0}]] [g [expr {$yc - $w/2.0}]] [g [expr {$xv + $w/2.0}]] [g [expr {$yc + $w/2.0}]]
    } else {
        mimcc_at $x $y
    }
    return [drawn [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]]
}
# Where a dummy's via3 sits, from the cell's centre: its cut 0.14 inside
# the plate's edge (via3.5: 0.09), the cut 0.54 from the largest MIM (capm.5: 0.14).
proc capcells::dummy_via_dx {px} { g [expr {$px - 0.14 - [r via3]/2.0 - [r via3_m3_enc]}] }
# A dummy's metal4 pad: the 0.32 contact and via3 with 0.065 of metal4 (m4.3).
proc capcells::dummy_pad_w {} { g [expr {[via3_size] + 2*[r via3_m4_enc]}] }
# How far above the dummy's centre its contact sits: as high as the MIM
# of side s holds it (the cut 0.14 inside the capm edge, capm.4's 0.08
# on the drawn 0.32, and 0.01 to spare), so that the pad keeps m4.2's
# 0.3 from a 0.3 um stripe along the cell's centre line.
proc capcells::dummy_cdy {s} { g [expr {$s/2.0 - 0.08 - [via3_size]/2.0 - 0.01}] }

# ---- the substrate ring ---------------------------------------------------
# A closed p-tap band of width w around the box (x1 y1 x2 y2 is its
# outer edge), licon (psc) on its centre line stopping 0.12 short of the
# inner corners, li over the contacts all round. Drawn as given (no
# mirror): it surrounds both sides. Returns the inner box.
proc capcells::ring {x1 y1 x2 y2 w} {
    variable axis
    set keep $axis; set axis ""
    set ix1 [g [expr {$x1+$w}]]; set iy1 [g [expr {$y1+$w}]]
    set ix2 [g [expr {$x2-$w}]]; set iy2 [g [expr {$y2-$w}]]
    paint_um ptap $x1 $y1 $x2 $iy1
    paint_um ptap $x1 $iy2 $x2 $y2
    paint_um ptap $x1 $iy1 $ix1 $iy2
    paint_um ptap $ix2 $iy1 $x2 $iy2
    set h 0.085
    set cb [g [expr {$y1 + $w/2.0}]]; set ct [g [expr {$y2 - $w/2.0}]]
    set cl [g [expr {$x1 + $w/2.0}]]; set cr [g [expr {$x2 - $w/2.0}]]
    paint_um ptapc [g [expr {$ix1 + 0.12}]] [g [expr {$cb-$h}]] [g [expr {$ix2 - 0.12}]] [g [expr {$cb+$h}]]
    paint_um ptapc [g [expr {$ix1 + 0.12}]] [g [expr {$ct-$h}]] [g [expr {$ix2 - 0.12}]] [g [expr {$ct+$h}]]
    paint_um ptapc [g [expr {$cl-$h}]] [g [expr {$iy1 + 0.12}]] [g [expr {$cl+$h}]] [g [expr {$iy2 - 0.12}]]
    paint_um ptapc [g [expr {$cr-$h}]] [g [expr {$iy1 + 0.12}]] [g [expr {$cr+$h}]] [g [expr {$iy2 - 0.12}]]
    paint_um li [g [expr {$cl-$h}]] [g [expr {$cb-$h}]] [g [expr {$cr+$h}]] [g [expr {$cb+$h}]]
    paint_um li [g [expr {$cl-$h}]] [g [expr {$ct-$h}]] [g [expr {$cr+$h}]] [g [expr {$ct+$h}]]
    paint_um li [g [expr {$cl-$h}]] [g [expr {$cb-$h}]] [g [expr {$cl+$h}]] [g [expr {$ct+$h}]]
    paint_um li [g [expr {$cr-$h}]] [g [expr {$cb-$h}]] [g [expr {$cr+$h}]] [g [expr {$ct+$h}]]
    set axis $keep
    return [list $ix1 $iy1 $ix2 $iy2 $cb $ct]
}

# A label on paint at (x, y) of the side being drawn; a port when index
# is given (Magic's port order is the .subckt order of the extraction).
proc capcells::label_at {name x y role {index ""}} {
    box_um $x $y $x $y
    label $name c [t $role]
    if {$index ne ""} { port make $index }
}
