# layout/sg13g2/cdac.tcl -- the C-DAC (issue 14) drawn in Magic for IHP
# SG13G2. Sourced by flow/layout.tcl inside a Magic session (kit loaded);
# layout::draw paints the edit cell `cdac` flat and returns the anchors
# (microns).
#
# Second round (the weights bench, benches/cdac/bench.tcl): the first
# layout's bottom-plate channels (a Metal3 track of every group beside
# every column, under a vss shield the top-plate straps crossed) cost a
# top-plate parasitic of 0.08 of the array and fixed couplings of 0.5 to
# 1.6 fF to single groups. Here the bottom plates are routed UNDER the
# units' own Metal5 plates, where nothing of the top plate can see them,
# and the top plate leaves its units' plates only at the array's top edge.
#
# What is drawn (both sides of the differential array, side by side):
#   p side      the 26 x 20 grid of unit capacitors, the group of cell
#               (i,j) from the shared common-centroid pattern
#               (cdac::pattern of cdac_pattern.tcl), and a ring of dummy
#               units one cell wide around it: 28 x 22 cells
#   n side      the mirror image of the p side about the vertical axis
#               between them, so the two sides are matched cell for cell
#   vss         Metal5 round each grid (bands above and below, blocks left
#               and right, the dummies' lower plates fused in them) and
#               between the sides; a p-tap ring round the whole cell (the
#               substrate on vss), joined to the Metal5 by via stacks
#
# The unit (layout::unit): cap_cmim painted from the kit's layers (Magic
# extracts it from them as from its generator's cell, w and l the MIM's):
# the MIM (`mimcap`, the upper plate) at its group's size from the table
# unit_um, centred in its cell (lower-left corner rounded down onto the
# grid); Vmim (`mimcc`) over all of it (see vmim_inset); a Metal5 lower
# plate of one size for every unit (MIM.c round the largest MIM the pitch
# allows, the nominal unit + `room`), so a unit drawn larger than its
# group's neighbours changes only its own MIM; a tab on the plate's left
# side where a via4 lands 0.81 um from the MIM (Magic's MIM.i) and a
# Metal4 stub, under the tab and the plate, to a via3 on the group's
# track. The tab sets the column pitch (tab, Mn.e, the next plate), the
# plates the row pitch (Mn.e apart).
#
# Top plate (`top`, the comparator's input) on TopMetal1 only: one stripe
# a grid column, the MIMs' width (the largest MIM), over the column's
# units and across the 0.24 um gaps between their plates; the stripes
# join a bar above the grid (over the top vss band) and a spine from the
# bar's right end up to the pin at the cell's top edge, between the grid's
# last column and the right dummy column (drawn further out to leave the
# spine TM1.b room). Stripes lie over their own units' plates but for the
# gaps between rows; the bar and spine over the vss band and block. Every
# grid unit sees the same TopMetal1: its own stripe over it and across
# both row gaps, the neighbouring stripes TM1.b away (column 0's and
# 25's outer neighbours are the dummy columns' vss stripes: a few aF).
#
# Bottom plates: a Metal3 track per group present in a column, under that
# column's plates (slots across the plate, never under a gap between
# columns), from below the grid up to the group's last unit in the
# column; each unit's stub ends on its track with a via3. Under every gap
# between two rows (where the track would see the stripe above through the
# 0.24 um Metal5 gap) a vss Metal4 strip, joined to the vss blocks by
# via4s at its ends. Below the grid the tracks cross the bottom dummy row
# (under its vss plates) to their group's Metal4 bus under the bottom vss
# band; at the bus's left end a Metal3 riser takes it to the pin at the
# cell's bottom edge, the top plate's pin being at the top edge.
# Matched: every grid unit has the same plate, tab, via4 and the same
# stub up to its track; every unit sees the same Metal5 neighbours but in
# the grid's edge rows and columns (vss Metal5 0.6 um away, Mn.f of the
# wide vss metal), the same TopMetal1 (above). Not matched: the stub's
# length past the tab (the track slot, 0.41 um a slot), the tracks' and
# buses' lengths (a track runs only where its group has units). These are
# wires in series with the capacitors (settling) under their own or vss
# metal, not capacitance from the top plate: what a bottom-plate wire adds
# to ground loads the driver, not the top-plate charge.
# Dummies: both plates on vss. Their lower plates are fused into the vss
# Metal5 round the grid. The bottom and top rows' upper plates reach a
# TopVia1 on that Metal5 by their TopMetal1 drawn outward (down, up); the
# left and right columns' share one TopMetal1 stripe a column (their MIMs
# are a row pitch apart, under TM1.b), with a TopVia1 beside every unit.
# The top and bottom dummy rows sit TM1.b beyond the bar and the stripes'
# ends, further out than one pitch.
#
# Units: microns, every coordinate on the kit's 5 nm grid; the rules come
# from kits/sg13g2/mim.tcl (mim_rules_um) and the adapter (rules_um).

source [file join [file dirname [info script]] .. cdac_pattern.tcl]
source [file join [file dirname [info script]] cells.tcl]

namespace eval layout {
    # Unit MIM size (um, square) per group; dummy the ring's units.
    variable unit_um {b8 2.8 b7 2.8 b6 2.8 b5 2.8 b4 2.8 br 2.8 b3 2.8 b2 2.8
        b1 2.8 b0 2.8 bx 2.8 dummy 2.8}
    # Room in the pitch for a unit this much larger than the kit's unit.
    variable room 0.1
    # TopMetal1 bar and spine width: TM1.a, the least top plate off its units.
    variable bar_w 1.64
    # Metal4 bus width and pitch (Mn.e spacing for metal wider than 0.39).
    variable bus_w 0.5
    variable bus_p 0.8
    # Metal4 stub width: 0.3 gives the shortest stub Mn.d's area; the tab
    # is taller than the stub so the stub lies under Metal5 all along.
    variable stub_w 0.3
    variable tab_h 0.4
    # Track slots under a plate (Metal3 at Mn.a + Mn.b pitch).
    variable nslot 7
    # Half width of the vss Metal4 strip under a gap between rows.
    variable strip_h 0.5
    # Vmim (mimcc) over the whole MIM, not 0.2 inside it as Magic's
    # generator paints it: Magic's MIM.e check (TopMetal1 not joined to the
    # MIM within 0.6 of it) does not see TopMetal1 drawn out of the Vmim as
    # joined, and only bare mimcap is checked. The Vmim cuts Magic writes
    # stay MIM.d (0.36) inside the MIM; KLayout's deck passes it, and the
    # extraction's w and l are the MIM's.
    variable vmim_inset 0.0
    variable anchors
    variable flip ""   ;# mirror axis x of the side being drawn ("" none)
    variable G         ;# geometry (dict), layout::geometry
}

proc layout::rule {k} {
    set r [kit::get mim_rules_um]
    if {[dict exists $r $k]} { return [dict get $r $k] }
    return [cells::r $k]
}
proc layout::T {role} { dict get [kit::get mim_types] $role }
proc layout::G {k} { variable G; dict get $G $k }
proc layout::g {v} { cells::g $v }
# Round down / up onto the grid.
proc layout::gdn {v} { g [expr {floor($v / 0.005 + 1e-6) * 0.005}] }
proc layout::gup {v} { g [expr {ceil($v / 0.005 - 1e-6) * 0.005}] }
# Round up to a multiple of q.
proc layout::qup {v q} { g [expr {ceil($v / $q - 1e-6) * $q}] }

# The x of a point of the side being drawn (mirrored on the n side).
proc layout::X {x} {
    variable flip
    if {$flip eq ""} { return [g $x] }
    g [expr {2*$flip - $x}]
}
# Paint a rectangle (side coordinates) with a Magic type.
proc layout::rect {type x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    cells::box_um [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
    paint $type
}
# A rectangle as the cell sees it (after the mirror): {x1 y1 x2 y2}.
proc layout::abs_box {x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    list [expr {min($a,$b)}] [g $y1] [expr {max($a,$b)}] [g $y2]
}

# The array's geometry from the rules (um), unit (i,j) centred at
# (xc i, yc j); see the header for the parts.
proc layout::geometry {} {
    variable unit_um; variable room; variable G; variable tab_h; variable bar_w
    variable nslot; variable strip_h
    set unit [kit::get cdac_unit_um]
    set smax [g [expr {$unit + $room}]]
    dict for {grp s} $unit_um {
        if {$s > $smax + 1e-9} { error "cdac: unit $grp of $s um is larger than the pitch allows ($smax)" }
        if {$s < [rule MIM.a] || $s*$s < [rule MIM.f]} { error "cdac: unit $grp of $s um is under MIM.a/MIM.f" }
    }
    set v [rule via.drawn]
    set e [rule Mn.e]
    set ef [rule Mn.f]
    set tm [rule TM1.b]
    set cap [expr {[rule Vn.c1] - [rule Vn.c]}]
    # Half the largest MIM: the TopMetal1 stripe's half width.
    set hm [g [expr {$smax/2.0}]]
    # Lower plate half size: MIM.c round the largest MIM.
    set hp [gup [expr {$hm + [rule MIM.c]}]]
    # Tab and via4 (left of the plate): the via4 MIM.i from the largest
    # MIM, the tab its endcap past it.
    set xv [g [expr {-($hm + [rule MIM.i] + $v/2.0)}]]
    set xtab [g [expr {$xv - $v/2.0 - $cap}]]
    # Column pitch: tab, Mn.e, the next plate; row pitch: plates Mn.e apart.
    set P [qup [expr {-$xtab + $e + $hp}] 0.05]
    set Q [qup [expr {2*$hp + $e}] 0.01]
    if {$P - 2*$hm < $tm - 1e-9} { error "cdac: stripes closer than TM1.b" }
    # Track slots: nslot Metal3 tracks (Mn.a + Mn.b pitch) centred under
    # the plate.
    set tp [g [expr {[rule Mn.a] + [rule Mn.b]}]]
    set slots {}
    for {set k 0} {$k < $nslot} {incr k} { lappend slots [g [expr {($k - ($nslot-1)/2.0) * $tp}]] }
    if {[lindex $slots end] + [rule Mn.a]/2.0 > $hp - 0.25} { error "cdac: track slots beyond the plate" }
    # Dummy TopVia1: mimcc.via5 from the Vmim (the MIM's edge), TopMetal1
    # via5.m6 round it.
    set v5a [g [expr {$hm + [rule mimcc.via5]}]]
    set v5b [g [expr {$v5a + [rule via5.drawn]}]]
    set tmx [g [expr {$v5b + [rule via5.m6]}]]
    # Vertical layout of the side (y of row 0's centre = 0):
    #   the stripes' bottom end: half a row gap under row 0's plates
    set ystr [g [expr {-$hp - $e/2.0}]]
    #   the vss bands: Mn.f (wide metal) from the edge rows' plates
    set yband_b [g [expr {-$hp - $ef}]]
    set yband_t [g [expr {[yc0 $Q [expr {$cdac::rows-1}]] + $hp + $ef}]]
    #   the bar: over the top band, 0.3 in from its edge
    set ybar1 [g [expr {$yband_t + 0.3}]]
    set ybar2 [g [expr {$ybar1 + $bar_w}]]
    #   dummy rows: TM1.b beyond the stripes' end and the bar
    set yd_b [g [expr {$ystr - $tm - $hm}]]
    set yd_t [g [expr {$ybar2 + $tm + $hm}]]
    # Horizontal: the left dummy column Mn.f from column 0's tabs, the
    # right one far enough out for the spine (TM1.b from the last column's
    # stripe and from the dummies).
    set xd_l [gdn [expr {$xtab - $ef - $hp}]]
    set xsp1 [g [expr {($cdac::cols-1)*$P + $hm + $tm}]]
    set xsp2 [g [expr {$xsp1 + $bar_w}]]
    set xd_r [gup [expr {max($cdac::cols*$P, $xsp2 + $tm + $hm)}]]
    set G [dict create smax $smax hm $hm hp $hp xv $xv xtab $xtab P $P Q $Q tp $tp slots $slots \
               v $v cap $cap e $e ef $ef tm $tm v5a $v5a v5b $v5b tmx $tmx ystr $ystr \
               yband_b $yband_b yband_t $yband_t ybar1 $ybar1 ybar2 $ybar2 yd_b $yd_b yd_t $yd_t \
               xd_l $xd_l xd_r $xd_r xsp1 $xsp1 xsp2 $xsp2]
    return $G
}
proc layout::yc0 {Q j} { g [expr {$j * $Q}] }

# Column i, row j -> cell centre (side coordinates); the dummy ring's
# cells (i = -1 or cols, j = -1 or rows) at their own offsets.
proc layout::xc {i} {
    if {$i < 0} { return [G xd_l] }
    if {$i >= $cdac::cols} { return [G xd_r] }
    g [expr {$i * [G P]}]
}
proc layout::yc {j} {
    if {$j < 0} { return [G yd_b] }
    if {$j >= $cdac::rows} { return [G yd_t] }
    g [expr {$j * [G Q]}]
}
proc layout::group_index {grp} {
    set k 0
    foreach {g u} $cdac::groups { if {$g eq $grp} { return $k }; incr k }
    error "cdac: no group $grp"
}

# A via (via1..via4, Magic's drawn square) centred at (x, y).
proc layout::via {type x y} {
    set h [expr {[G v]/2.0}]
    rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# A vss via stack Metal1..Metal5 at (x, y): 2 x 2 vias a level on 0.8 um
# pads (Mn.d area; Vn.b between the cuts).
proc layout::stack {x y} {
    foreach m {m1 m2 m3 m4 bottom} { rect [T $m] [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] }
    foreach t {via1 via2 via3 via4} {
        foreach dx {-0.205 0.205} { foreach dy {-0.205 0.205} { via [T $t] [expr {$x+$dx}] [expr {$y+$dy}] } }
    }
}

# One unit at cell (i, j) of group grp (a bit group, or "dummy" with the
# direction its upper plate is tied out: u d, or "" for the dummy
# columns' shared stripe). xs: the x of its group's track (grid units).
# Returns the MIM box.
proc layout::unit {i j grp {out ""} {xs ""}} {
    variable unit_um; variable vmim_inset; variable stub_w; variable tab_h
    set x [xc $i]; set y [yc $j]
    set s [dict get $unit_um [expr {$grp eq "dummy" ? "dummy" : $grp}]]
    # The MIM centred on the grid: its lower-left corner rounded down.
    set mx1 [gdn [expr {$x - $s/2.0}]]; set my1 [gdn [expr {$y - $s/2.0}]]
    set mx2 [g [expr {$mx1 + $s}]]; set my2 [g [expr {$my1 + $s}]]
    rect [T mim] $mx1 $my1 $mx2 $my2
    set in $vmim_inset
    set c [list [g [expr {$mx1+$in}]] [g [expr {$my1+$in}]] [g [expr {$mx2-$in}]] [g [expr {$my2-$in}]]]
    rect [T mim_contact] {*}$c
    rect [T top] {*}$c
    set hp [G hp]
    rect [T bottom] [expr {$x-$hp}] [expr {$y-$hp}] [expr {$x+$hp}] [expr {$y+$hp}]
    if {$grp ne "dummy"} {
        # Tab, via4, Metal4 stub to the group's track, via3.
        set h [expr {[G v]/2.0}]
        set xv [g [expr {$x + [G xv]}]]
        rect [T bottom] [expr {$x + [G xtab]}] [expr {$y-$tab_h/2.0}] [expr {$x-$hp}] [expr {$y+$tab_h/2.0}]
        via [T via4] $xv $y
        via [T via3] $xs $y
        set sh [expr {$stub_w/2.0}]
        rect [T m4] [expr {$x + [G xtab]}] [expr {$y-$sh}] [expr {$xs+$h+[G cap]}] [expr {$y+$sh}]
    } elseif {$out ne ""} {
        # Dummy of the top or bottom row: TopMetal1 from the MIM outward
        # to a TopVia1 on the vss Metal5.
        lassign $c cx1 cy1 cx2 cy2
        set a [G v5a]; set b [G v5b]; set t [G tmx]
        set w2 [expr {[rule via5.drawn]/2.0}]
        switch $out {
            u { rect [T top] $cx1 $cy2 $cx2 [expr {$y+$t}]; rect [T via_top] [expr {$x-$w2}] [expr {$y+$a}] [expr {$x+$w2}] [expr {$y+$b}] }
            d { rect [T top] $cx1 [expr {$y-$t}] $cx2 $cy1; rect [T via_top] [expr {$x-$w2}] [expr {$y-$b}] [expr {$x+$w2}] [expr {$y-$a}] }
        }
    }
    abs_box $mx1 $my1 $mx2 $my2
}

# One side: vss Metal5, units, tracks, vss Metal4 strips, buses, risers,
# the top plate's stripes, bar and spine, the dummies, via stacks. `top`
# the top-plate net. Returns a dict of what the anchors and pins need.
proc layout::side {map top} {
    variable bar_w; variable bus_w; variable bus_p; variable strip_h
    set C $cdac::cols; set R $cdac::rows
    set P [G P]; set Q [G Q]; set hp [G hp]; set hm [G hm]
    set h [expr {[G v]/2.0}]; set cap [G cap]
    set out [dict create]
    set xl_out [G xl_out]; set xm [G xm]
    set yt_out [G yt_out]; set yb_out [G yb_out]; set yb_band [G yb_band]
    set xr_in [g [expr {[xc [expr {$C-1}]] + $hp + [G ef]}]]  ;# right block's inner edge
    set xl_in [g [expr {[xc -1] + $hp}]]                       ;# left block's inner edge

    # vss Metal5: bottom band (dummy row, buses), top band (bar, dummy
    # row, to the top edge), left block (dummy column, to the ring's outer
    # edge), right block (spine, dummy column, to the axis).
    rect [T bottom] $xl_out $yb_band $xm [G yband_b]
    rect [T bottom] $xl_out [G yband_t] $xm $yt_out
    rect [T bottom] $xl_out $yb_band $xl_in $yt_out
    rect [T bottom] $xr_in $yb_band $xm $yt_out

    # Track slots a column: the groups present, in the groups' order.
    set slots [G slots]
    set top_unit [dict create]   ;# "i,grp" -> highest row
    dict for {k grp} $map {
        lassign [split $k ,] i j
        if {![dict exists $top_unit $i,$grp] || [dict get $top_unit $i,$grp] < $j} { dict set top_unit $i,$grp $j }
    }
    set xslot [dict create]
    for {set i 0} {$i < $C} {incr i} {
        set n 0
        foreach {grp u} $cdac::groups {
            if {[dict exists $top_unit $i,$grp]} {
                if {$n >= [llength $slots]} { error "cdac: more groups in column $i than track slots" }
                dict set xslot $i,$grp [g [expr {[xc $i] + [lindex $slots $n]}]]
                incr n
            }
        }
    }
    # Grid units.
    set boxes [dict create]
    dict for {k grp} $map {
        lassign [split $k ,] i j
        dict set boxes $i,$j [unit $i $j $grp "" [dict get $xslot $i,$grp]]
    }
    # Dummy ring: top and bottom rows (grid columns), tied out up / down;
    # the two dummy columns (corners included) under one vss stripe each.
    for {set i 0} {$i < $C} {incr i} {
        unit $i -1 dummy d
        unit $i $R dummy u
    }
    foreach i [list -1 $C] {
        for {set j -1} {$j <= $R} {incr j} { unit $i $j dummy }
        set x [xc $i]
        set t [G tmx]
        set w2 [expr {[rule via5.drawn]/2.0}]
        set sg [expr {$i < 0 ? -1 : 1}]
        # The stripe: over the MIMs and out to the TopVia1s; the right
        # column's to the axis, where it joins the other side's (two
        # stripes there would stand closer than TM1.b).
        set xo [expr {$i < 0 ? $x - $t : $xm}]
        rect [T top] [expr {$x - $sg*$hm}] [expr {[yc -1] - $hm}] $xo [expr {[yc $R] + $hm}]
        for {set j -1} {$j <= $R} {incr j} {
            set y [yc $j]
            rect [T via_top] [expr {$x + $sg*[G v5a]}] [expr {$y-$w2}] [expr {$x + $sg*[G v5b]}] [expr {$y+$w2}]
        }
    }
    dict set out mim_boxes $boxes

    # vss Metal4 strips under every gap between rows and under the gaps
    # between the edge rows and the bands, via4s at both ends (MIM.i clear
    # of the dummy columns' MIMs).
    set xs_l [g [expr {[xc -1] - $hm - [rule MIM.i] - $h - 0.05}]]
    set xs_r [g [expr {$xr_in + 0.4}]]
    set ys {}
    for {set j 0} {$j < $R-1} {incr j} { lappend ys [g [expr {([yc $j] + [yc [expr {$j+1}]])/2.0}]] }
    set yb0 [g [expr {(-$hp + [G yband_b])/2.0}]]
    set yt0 [g [expr {([yc [expr {$R-1}]] + $hp + [G yband_t])/2.0}]]
    set sh_e [g [expr {max($strip_h, ([G ef]/2.0) + 0.3)}]]
    foreach y [concat $ys [list $yb0 $yt0]] {
        set s [expr {$y == $yb0 || $y == $yt0 ? $sh_e : $strip_h}]
        rect [T m4] [expr {$xs_l - $h - $cap}] [expr {$y-$s}] [expr {$xs_r + $h + $cap}] [expr {$y+$s}]
        via [T via4] $xs_l $y
        via [T via4] $xs_r $y
    }

    # Tracks and buses: group k's bus under the bottom band, its tracks
    # from the bus up to the group's last unit in each column.
    set k 0
    foreach {grp u} $cdac::groups {
        set yb [g [expr {[G ybus0] - $k*$bus_p}]]
        dict set out bus_y $grp $yb
        set xr [g [expr {[G xriser0] - $k*[G tp]}]]
        set xe $xr; set x1 ""
        for {set i 0} {$i < $C} {incr i} {
            if {![dict exists $xslot $i,$grp]} continue
            set xt [dict get $xslot $i,$grp]
            set yt [g [expr {[yc [dict get $top_unit $i,$grp]] + $h + $cap}]]
            rect [T m3] [expr {$xt-$h}] [expr {$yb-$h-$cap}] [expr {$xt+$h}] $yt
            via [T via3] $xt $yb
            set xe $xt
            if {$x1 eq ""} { set x1 $xt }
        }
        # The riser left of the grid, down to the cell's bottom edge, and
        # the bus from it to the last column with the group.
        via [T via3] $xr $yb
        rect [T m3] [expr {$xr-$h}] $yb_out [expr {$xr+$h}] [expr {$yb+$h+$cap}]
        rect [T m4] [expr {$xr-0.25}] [expr {$yb-$bus_w/2.0}] [expr {$xe+0.25}] [expr {$yb+$bus_w/2.0}]
        dict set out riser $grp [list $xr $yb]
        # The open anchor's stretch: the bus between its riser and the
        # first column's track (no via in it).
        dict set out bus_gap $grp [abs_box [expr {$xr+0.35}] [expr {$yb-$bus_w/2.0}] [expr {$x1-0.35}] [expr {$yb+$bus_w/2.0}]]
        incr k
    }

    # Top plate: a TopMetal1 stripe a column from half a row gap under row
    # 0 to the bar; the bar from column 0's stripe to the spine; the spine
    # up to the top edge.
    for {set i 0} {$i < $C} {incr i} {
        set x [xc $i]
        rect [T top] [expr {$x-$hm}] [G ystr] [expr {$x+$hm}] [G ybar2]
    }
    rect [T top] [expr {[xc 0]-$hm}] [G ybar1] [G xsp2] [G ybar2]
    rect [T top] [G xsp1] [G ybar1] [G xsp2] $yt_out
    dict set out spine [abs_box [G xsp1] [expr {$yt_out-0.5}] [G xsp2] $yt_out]

    # vss via stacks: on the ring's top side along the side, on its left
    # side beside every row and along the bottom band.
    set P2 [expr {$P/2.0}]
    for {set x [g [expr {[xc 0] - $P2}]]} {$x < $xm - 1.0} {set x [g [expr {$x + $P}]]} { stack $x [G y_ring_t] }
    for {set j -1} {$j <= $R} {incr j} { stack [G x_ring_l] [yc $j] }
    return $out
}

proc layout::draw {} {
    variable anchors; variable flip; variable G; variable unit_um; variable bus_w; variable bus_p
    cells::init
    units internal
    set anchors [dict create]
    geometry
    set C $cdac::cols; set R $cdac::rows
    set P [G P]; set hp [G hp]
    set map [cdac::pattern]
    set ntr [expr {[llength $cdac::groups] / 2}]
    set wr 0.5
    # Buses: under the bottom band, below the bottom dummy row's TopVia1s.
    set ybus0 [g [expr {[G yd_b] - [G v5b] - 0.6 - $bus_w/2.0}]]
    dict set G ybus0 $ybus0
    set ylast [g [expr {$ybus0 - ($ntr-1)*$bus_p - $bus_w/2.0}]]
    # Risers: left of column 0's tracks, under the left block.
    dict set G xriser0 [g [expr {[G xtab] - 0.6}]]
    set xl_tie [g [expr {[G xd_l] - [G tmx]}]]
    set ix1 [g [expr {$xl_tie - 0.3}]]
    set xm [g [expr {[G xd_r] + [G tmx] + 0.3}]]
    set iy1 [g [expr {$ylast - 0.65}]]
    set iy2 [g [expr {[G yd_t] + [G tmx] + 0.2}]]
    dict set G xm $xm
    dict set G xl_out [g [expr {$ix1 - $wr}]]
    dict set G x_ring_l [g [expr {$ix1 - $wr/2.0}]]
    dict set G y_ring_t [g [expr {$iy2 + $wr/2.0}]]
    dict set G yt_out [g [expr {$iy2 + $wr}]]
    dict set G yb_out [g [expr {$iy1 - $wr}]]
    dict set G yb_band [g [expr {$ylast - 0.35}]]
    # Side p, then side n (mirrored about xm).
    set sides {}
    foreach {s fl} [list p "" n $xm] {
        set flip $fl
        dict set sides $s [side $map top$s]
    }
    set flip ""
    # The p-tap ring round everything (vss).
    lassign [cells::guard_ring $ix1 $iy1 [g [expr {2*$xm - $ix1}]] $iy2 $wr] outer inner bot
    # Pins, in cdac.sym's order: labels at the cell's edge, made ports.
    set pins {topp topn bp8 bp7 bp6 bp5 bp4 bpr bp3 bp2 bp1 bp0 bpx bn8 bn7 bn6 bn5 bn4 bnr bn3 bn2 bn1 bn0 bnx vss}
    set idx 0
    foreach p $pins {
        incr idx
        if {$p eq "vss"} {
            set xy [cells::port_on vss m1 $bot $idx]
            dict set anchors pins vss [concat $xy [T m1]]
            continue
        }
        set s [expr {[string match top* $p] ? [string index $p 3] : [string index $p 1]}]
        set flip [expr {$s eq "p" ? "" : $xm}]
        if {[string match top* $p]} {
            set b [dict get $sides $s spine]
            set x [g [expr {([lindex $b 0] + [lindex $b 2])/2.0}]]; set y [g [expr {[lindex $b 3] - 0.3}]]
            set type [T top]
        } else {
            set grp b[string range $p 2 end]
            lassign [dict get $sides $s riser $grp] xr -
            set x [X $xr]; set y [g [expr {[G yb_out] + 0.1}]]
            set type [T m3]
        }
        set flip ""
        cells::box_um $x $y $x $y
        label $p c $type
        port make $idx
        dict set anchors pins $p [list $x $y $type]
    }
    # Anchors.
    set lay [dict get [kit::get mim_types] mim]
    # open: bp5's bus between its riser and the first column's track (p side).
    dict set anchors open [dict create box [dict get $sides p bus_gap b5] layer [T m4] net bp5]
    # mim: two vertically neighbouring grid units of the p side.
    set ci 6; set cj 9
    set a [dict get $sides p mim_boxes $ci,$cj]; set b [dict get $sides p mim_boxes $ci,[expr {$cj+1}]]
    dict set anchors mim [dict create a $a b $b layer $lay gap [g [expr {[lindex $b 1] - [lindex $a 3]}]] \
        space [rule MIM.b] cells [list $ci,$cj [dict get $map $ci,$cj] $ci,[expr {$cj+1}] [dict get $map $ci,[expr {$cj+1}]]]]
    dict set anchors pitch [list x $P y [G Q]]
    dict set anchors origin [list p [list [xc 0] [yc 0]] n [list [g [expr {2*$xm - [xc 0]}]] [yc 0]]]
    dict set anchors axis_x $xm
    dict set anchors unit_um $unit_um
    dict set anchors ring [dict create layers [list [cells::t ptap] [cells::t ptapc]] outer $outer inner $inner width $wr]
    dict set anchors bbox_um $outer
    return $anchors
}
