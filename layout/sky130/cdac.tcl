# layout/sky130/cdac.tcl -- the two-sided C-DAC (issue 14) drawn flat in
# Magic for SKY130 (sourced by flow/layout.tcl inside a Magic session, kit
# loaded; layout::draw paints the edit cell `cdac` and returns the anchors
# dict). The drawing procs are those of capcells.tcl; the placement
# pattern is the shared cdac_pattern.tcl.
#
# One side: the 26 x 20 grid of unit cells of cdac::pattern (cell (i,j),
# i column left to right, j row bottom to top) in a ring of dummy units one
# cell wide (28 x 22 cells). The n side is the p side's mirror image about
# the vertical axis between them, drawn by the same code; the vss metal3
# between them is the two sides' last shields, side by side.
#
# A cell is a MIM unit (cap_mim_m3_1: capm over its own metal3 lower plate)
# at a pitch of 5.18 x 3.6 um: no routing channels; the bottom-plate routes
# run under the units' own plates, where the plates hide them from the top
# plate. Per layer, bottom up:
#   met1  the bottom-plate TRACKS: under each of the 26 columns one track
#         per group (11, 0.14 um at 0.34), every track from its group's bus
#         below the array to the grid's top row: every group's route the
#         same length in every column (matched); only the buses (below)
#         differ by 0.8 um a group.
#   met2  STUBS: each unit's plate reaches its group's track under it by a
#         via2 on the plate's margin and a met2 stub along the cell's centre
#         line (under its own plate); BUSES: below the bottom dummy row, one
#         a group, joining that group's tracks of every column and running
#         out to the pin at the side's outer edge; vss SHIELDING wherever no
#         plate covers the tracks: a strip in every gap between two rows and
#         one under every shield and the gaps beside it, tied to the shields
#         by via2s.
#   met3  the units' lower PLATES (3.98 x 2.38 um whatever the MIM size:
#         the pitch is drawn for a unit up to 2.1 um) and the vss SHIELDS: a
#         0.4 um strip between two columns, the full height, 0.4 um (m3.3cd)
#         from the plates and 1.34 um from every capm (Magic's capm rule;
#         1.2 um from the capm grown by 0.14, KLayout's capm.2b); a vss
#         strip over the buses and one above the top dummy row; the dummies'
#         plates join the shields and strips (the two dummy columns are
#         solid vss metal3).
#   capm  the MIM top plates, each unit its own, at its group's size.
#   met4  the top plate route: one STRIPE a grid row, 0.4 um over each
#         unit's plate (across its mimcc contact), necked to 0.3 um where it
#         crosses a plate's 0.4 um gap, a 0.4 um shield and the next gap
#         (1.2 um of 5.18 a cell), and a SPINE (0.4 um) in the outer dummy
#         column, over that column's vss metal3, from row 0 up to the pin at
#         the top edge. The top plate leaves its units' plates only at those
#         crossings, over the stripes' run across the outer dummy column and
#         along the spine, always over vss metal3 or (the gaps) vss metal2.
# Extracted (make pex, Magic, nom, C only): the top plate sees 143 fF of
# vss a side (5.1 pF array: top_ratio 0.028; 461 fF in the first round's
# channel layout); each unit's top plate sees about 0.54 fF of its own
# plate beyond the MIM device (the stripe over the plate), the same for
# every unit to 0.003 fF (position classes measured with the groups
# assigned by position: inside, rows 0/19, columns 0/25, corners) after
# two trims (trim_row, trim_col0 below). Matched: every unit's stripe,
# plate and crossings; every group's tracks (all 11 in every column, the
# full height). Not matched: the stubs' lengths (a track's place under the
# plate) and the buses' (0.8 um a group): bottom-plate wiring, driven from
# the switches, whose capacitance is to vss and to the other bottom-plate
# routes; the top plate does not see it (a one-unit group's 26 tracks and
# bus: 0.002 fF of coupling to the top plate, extracted).
#
# Dummies: each dummy's capm and plate on vss (the plate fills its cell
# out to the shields and strips; a met4 pad takes the mimcc to a via3 on
# the plate's margin). A p-tap ring around the whole cell ties the
# substrate to vss (via stacks from its li to the metal3 strips along its
# top and bottom sides): the extraction's substrate node is vss.
#
# Pins (ports in cdac.sym's order): topp/topn on the spines' met4 at the
# top edge (outer corners), the bits on their buses' met2 at the side's
# outer edge, vss on the top strip's met3.

source [file join [file dirname [info script]] capcells.tcl]
source [file join [file dirname [info script]] .. cdac_pattern.tcl]

namespace eval layout {
    variable anchors
    # The MIM side of each group's unit (um): the kit's cdac_unit_um for
    # every group (hand analysis: 2.0 um, 9.2 fF). The pitch leaves room
    # for any entry up to unit_max, centred in its cell.
    variable unit_um {b8 2.0 b7 2.0 b6 2.0 b5 2.0 b4 2.0 br 2.0 b3 2.0 b2 2.0 b1 2.0 b0 2.0 bx 2.0 dummy 2.0}
    variable unit_max 2.1
    # The vss shield between two columns (metal3): the narrowest that is
    # wider than the stripe's neck (0.3) and holds a via2 (0.2 cut, 0.065
    # of metal3 each side): 0.4.
    variable shield_w 0.4
    # Bottom-plate tracks, under the column's own plates (met1): width,
    # the via1 pad's width, pitch (a pad 0.14 from the neighbouring track).
    variable track_w 0.14
    variable pad_w 0.26
    variable track_pitch 0.34
    # The tracks' order across a column, left to right. Under the plates
    # the top plate cannot see them (the plate, metal3, lies between), and
    # where they cross the gaps between rows a vss metal2 strip covers
    # them: the order decides no weight.
    variable track_order {b7 b5 br b2 b0 bx b1 b3 b4 b6 b8}
    # Buses: met2 width and pitch (one a group).
    variable bus_w 0.5
    variable bus_pitch 0.8
    # met4: the stripe over a unit's plate (holds the mimcc with a margin),
    # its neck where it crosses a gap and a shield (m4.1's 0.3, narrower
    # than the 0.4 shield), the spine's width.
    variable stripe_w 0.4
    variable neck_w 0.3
    variable spine_w 0.4
    # Edge trims of the stripe over a unit's own plate (um added to each
    # side of stripe_w; metal4 over the unit's own plate adds to that
    # unit's capacitance, not to the top plate's parasitic). Extracted
    # (Magic, nom): a unit of the bottom or top row lacks the fringe of a
    # neighbouring row's stripe, 0.014 fF (0.15 % of a unit) less than
    # one inside the grid; a unit of column 0 (next to the spine, 3.7 um
    # off) 0.007 fF more. 0.025 and -0.015 a side make both up at nom (to
    # 0.001 fF), but a trim is metal4-over-metal3 area capacitance (84
    # aF/um2 nom, 191 max, 57.6 min) and what it makes up is fringe (70.5
    # aF/um nom, 92 max, 59 min): full trims gave b8 -0.36 LSB at ss (max
    # extraction), none +0.24 at ff (min). Half trims (0.015, -0.01)
    # balance the corners: |err| <= 0.21 LSB (b8, ss) at all three, the
    # uncalibrated groups <= 0.023. (0.37 um still holds the 0.32 mimcc
    # with m4.3's 0.065 on its cut.) Stripes over the dummy rows would make
    # the rows' fringe up at every corner, at 48 fF (+0.0095 top_ratio) a side.
    variable trim_row 0.015
    variable trim_col0 -0.01
    # The vss metal2 strips over the tracks in the gaps between rows reach
    # this far under the plates either side (um); those under the shields
    # and the gaps beside them gap_m2_in_x (0.14 from the outermost stubs,
    # which end 0.16 inside the plate's edge).
    variable gap_m2_in 0.2
    variable gap_m2_in_x 0.02
    # The ring: p-tap width and its clearance from the arrays' metal.
    variable ring_w 0.41
    variable ring_gap 0.6
    # Geometry worked out by layout::geometry (um).
    variable G
}

# The cell geometry from the kit's rules and the largest unit:
#   py   half height of a plate: half the largest unit + capm.3 (0.14);
#   a    half the clear width of a cell: half the largest unit + 1.34
#        (Magic's capm to unrelated metal3, 1.2 + 0.14), where the shields
#        begin;
#   px   half width of a plate: the shield less the wide-metal3 space
#        (m3.3cd 0.4: the shields join the wide vss metal3 of the dummies);
#   Px   the column pitch 2a + shield_w;  Py  the row pitch: two half
#        plates and 1.34 from the capm (>= capm.2b's 1.2 between the grown
#        capms), rounded up to 0.05.
proc layout::geometry {} {
    variable G; variable unit_max; variable shield_w
    variable track_pitch; variable pad_w
    set h [expr {$unit_max/2.0}]
    set enc [capcells::r capm_m3_enc]
    set py [capcells::g [expr {$h + $enc}]]
    set a [capcells::g [expr {$h + [capcells::r capm_m3_sp_magic]}]]
    set px [capcells::g [expr {$a - [capcells::r m3_sp_wide]}]]
    set ng [expr {[llength $cdac::groups] / 2}]
    set Px [capcells::g [expr {2*$a + $shield_w}]]
    set Py [capcells::g [expr {ceil(($h + [capcells::r capm_m3_sp_magic] + $py) / 0.05 - 1e-9) * 0.05}]]
    if {$Py - 2*($h + $enc) < [capcells::r capm_bot_sp] - 1e-9} { error "cdac: row pitch $Py breaks capm.2b" }
    # The tracks and their pads must lie under the plate.
    set span [expr {($ng-1)*$track_pitch + $pad_w}]
    if {$span > 2*$px - 0.2 + 1e-9} { error "cdac: $ng tracks ($span um) do not fit under a [expr {2*$px}] um plate" }
    set G [dict create py $py a $a px $px Px $Px Py $Py ng $ng]
    # The stub's via2, from the cell's centre: on the plate's margin, 0.25
    # inside its edge (centre 0.39 in), on the side away from the track
    # (stub_dx the left one); capm.8 wants 0.1 from the drawn via2 to capm.
    dict set G stub_dx [capcells::g [expr {-$px + 0.25 + [capcells::via2_size]/2.0}]]
    if {-[dict get $G stub_dx] - [capcells::via2_size]/2.0 - $h < 0.1 - 1e-9} { error "cdac: stub via2 too near the MIM" }
    return $G
}
proc layout::G {k} { variable G; dict get $G $k }

# Centre of cell (i, j) of one side (i -1..26, j -1..20; -1 and 26/20 are
# the dummy ring), in the side's own coordinates: the shield left of the
# dummy column starts at x = 0, row 0's centre is y = 0.
proc layout::cx {i} { capcells::g [expr {[G Px] - [G a] + ($i+1)*[G Px]}] }
proc layout::cy {j} { capcells::g [expr {$j*[G Py]}] }
# The shield left of column i: {x1 x2}.
proc layout::shield_x {i} { list [capcells::g [expr {[cx $i] - [G Px] + [G a]}]] [capcells::g [expr {[cx $i] - [G a]}]] }
proc layout::shield_mid {i} { lassign [shield_x $i] a b; capcells::g [expr {($a+$b)/2.0}] }
# A group's place in the cdac::groups order (b8 0 ... bx 10): the order
# of the buses, top down.
proc layout::gindex {g} { expr {[lsearch -exact [dict keys $cdac::groups] $g]} }
# Group g's track in column i: its place t in track_order and its x, the
# tracks at track_pitch across the plate, centred on the cell.
proc layout::track_t {g} {
    variable track_order
    set t [lsearch -exact $track_order $g]
    if {$t < 0} { error "cdac: group $g has no place in track_order" }
    return $t
}
proc layout::track_x {i g} {
    variable track_pitch
    capcells::g [expr {[cx $i] + ([track_t $g] - ([G ng]-1)/2.0)*$track_pitch}]
}
# Group g's bus: its centre y, below the bottom dummy row's plates.
proc layout::bus_y {g} {
    variable bus_w; variable bus_pitch
    capcells::g [expr {[cy -1] - [G py] - 0.3 - $bus_w/2.0 - [gindex $g]*$bus_pitch}]
}
# The pin name of group g on side s (p|n): b5 -> bp5, br -> bpr.
proc layout::pin_of {s g} { return "b$s[string range $g 1 end]" }
# The spine's x (centre) in the outer dummy column: left of the dummies'
# raised pads by m4.2 (0.3), over the dummies' vss plates.
proc layout::spine_xc {} {
    variable spine_w
    capcells::g [expr {[cx -1] - [capcells::dummy_pad_w]/2.0 - [capcells::r m4_sp] - $spine_w/2.0}]
}

# Half the width of the stripe over the plate of unit (i, j): stripe_w
# with the edge trims (rows 0 and rows-1, column 0).
proc layout::stripe_half {i j} {
    variable stripe_w; variable trim_row; variable trim_col0
    set h [expr {$stripe_w/2.0}]
    if {$j == 0 || $j == $cdac::rows - 1} { set h [expr {$h + $trim_row}] }
    if {$i == 0} { set h [expr {$h + $trim_col0}] }
    capcells::g $h
}

# The array's vertical extent and the ring's box (both sides), um.
proc layout::extent {} {
    variable ring_w; variable ring_gap; variable bus_w
    set last [lindex [dict keys $cdac::groups] end]
    set yb [capcells::g [expr {[bus_y $last] - $bus_w/2.0 - $ring_gap}]]
    set yt [capcells::g [expr {[cy [expr {$cdac::rows}]] + [G py] + 1.0}]]
    set axis [capcells::g [expr {[cx [expr {$cdac::cols}]] + [G Px] - [G a]}]]
    set x1 [capcells::g [expr {-$ring_gap - $ring_w}]]
    set x2 [capcells::g [expr {2*$axis - $x1}]]
    dict create axis $axis ring [list $x1 [capcells::g [expr {$yb - $ring_w}]] $x2 [capcells::g [expr {$yt + $ring_w}]]] \
        yb $yb yt $yt
}

# One side, in its own coordinates (capcells::axis set for the n side).
# Returns a dict: mims (i,j -> capm rectangle as drawn), spine_x.
proc layout::draw_side {s map ext} {
    variable unit_um; variable track_w; variable pad_w; variable bus_w
    variable stripe_w; variable neck_w; variable spine_w; variable ring_w
    variable gap_m2_in; variable gap_m2_in_x
    lassign [dict get $ext ring] rx1 ry1 rx2 ry2
    set axis [dict get $ext axis]
    set cols $cdac::cols; set rows $cdac::rows
    set out [dict create mims {}]
    # Units and dummies. A dummy's plate fills its cell out to the shields
    # either side; in the two dummy columns also up and down (a solid vss
    # metal3 column under the spine and the stripes' ends).
    set fill [capcells::g [expr {[G a] - [G px]}]]
    set fy [capcells::g [expr {([G Py] - 2*[G py]) / 2.0}]]
    for {set j -1} {$j <= $rows} {incr j} {
        for {set i -1} {$i <= $cols} {incr i} {
            if {[dict exists $map $i,$j]} {
                set g [dict get $map $i,$j]
                set r [capcells::unit unit [cx $i] [cy $j] [dict get $unit_um $g] [G px] [G py]]
                dict set out mims $i,$j $r
            } else {
                set e [expr {($i < 0 || $i >= $cols) ? $fy : 0}]
                # The bottom dummy row's pads below its centre line, the
                # others' above: every pad on the side away from the grid
                # (a vss pad between the grid and a dummy's stripe takes
                # part of the fringe that a working unit's plate gets from
                # its neighbour's stripe).
                set dir [expr {$j < 0 ? -1 : 1}]
                capcells::unit dummy [cx $i] [cy $j] [dict get $unit_um dummy] [G px] [G py] [list $fill $fill $e $e] $dir
            }
        }
    }
    # Shields: left of every column and one closing the side at the axis;
    # the strips over the buses and above the top dummy row.
    for {set i -1} {$i <= $cols} {incr i} {
        lassign [shield_x $i] a b
        capcells::paint_um m3 $a $ry1 $b $ry2
    }
    capcells::paint_um m3 [capcells::g [expr {[cx $cols] + [G a]}]] $ry1 $axis $ry2
    capcells::paint_um m3 $rx1 $ry1 $axis [capcells::g [expr {[cy -1] - [G py]}]]
    capcells::paint_um m3 $rx1 [capcells::g [expr {[cy $rows] + [G py]}]] $axis $ry2
    # Ring ties: a stack at every shield's middle on the ring's bottom and
    # top sides, under the strips.
    set ybt [capcells::g [expr {$ry1 + $ring_w/2.0}]]
    set ytt [capcells::g [expr {$ry2 - $ring_w/2.0}]]
    for {set i -1} {$i <= $cols} {incr i} {
        set xc [shield_mid $i]
        capcells::stack_li_m3 $xc $ybt
        capcells::stack_li_m3 $xc $ytt
    }
    # vss metal2 over the tracks wherever no plate covers them: a strip in
    # every gap between two rows (dummy rows included), gap_m2_in under the
    # plates either side, from the first shield to the last; a strip under
    # every shield and the gaps beside it, gap_m2_in_x under the plates
    # either side, the height of the grid (without it the stripes' fringe
    # over the 0.4 um gaps reaches the outermost track of every column:
    # extracted, 0.37 fF on each of the two outer tracks' groups); a via2
    # up into every shield at every row gap.
    set v2 [capcells::via2_size]
    set mx1 [lindex [shield_x 0] 0]; set mx2 [lindex [shield_x $cols] 1]
    for {set j -1} {$j < $rows} {incr j} {
        set y1 [capcells::g [expr {[cy $j] + [G py] - $gap_m2_in}]]
        set y2 [capcells::g [expr {[cy [expr {$j+1}]] - [G py] + $gap_m2_in}]]
        capcells::paint_um m2 $mx1 $y1 $mx2 $y2
        set ym [capcells::g [expr {($y1+$y2)/2.0}]]
        for {set i 0} {$i <= $cols} {incr i} { capcells::via2_at [shield_mid $i] $ym }
    }
    set y1 [capcells::g [expr {[cy -1] + [G py] - $gap_m2_in}]]
    set y2 [capcells::g [expr {[cy $rows] - [G py] + $gap_m2_in}]]
    set hw [capcells::g [expr {[G Px]/2.0 - [G px] + $gap_m2_in_x}]]
    for {set i 0} {$i <= $cols} {incr i} {
        set xm [shield_mid $i]
        capcells::paint_um m2 [capcells::g [expr {$xm - $hw}]] $y1 [capcells::g [expr {$xm + $hw}]] $y2
    }
    # Tracks (met1, under the plates) and their via1s onto the buses (met2).
    set v1 [capcells::via1_size]
    set ytop [capcells::g [expr {[cy [expr {$rows-1}]] + $v1/2.0 + 0.03}]]
    set groups [dict keys $cdac::groups]
    foreach g $groups {
        set yb [bus_y $g]
        set xlast [track_x [expr {$cols-1}] $g]
        capcells::paint_um m2 $rx1 [capcells::g [expr {$yb - $bus_w/2.0}]] [capcells::g [expr {$xlast + $v1/2.0 + 0.03}]] [capcells::g [expr {$yb + $bus_w/2.0}]]
        for {set i 0} {$i < $cols} {incr i} {
            set xt [track_x $i $g]
            capcells::paint_um m1 [capcells::g [expr {$xt - $track_w/2.0}]] [capcells::g [expr {$yb - $v1/2.0 - 0.03}]] \
                [capcells::g [expr {$xt + $track_w/2.0}]] $ytop
            capcells::rect_c m1 $xt $yb $pad_w [capcells::g [expr {$v1 + 0.06}]]
            capcells::via1_at $xt $yb
        }
        capcells::label_at [pin_of $s $g] [capcells::g [expr {$rx1 + 0.1}]] $yb m2
    }
    # Stubs: each unit's via2 on the plate's margin on the far side from
    # its track (no via2 over the track's via1), a met2 stub along the
    # cell's centre line under its own plate, a via1 onto the track. The
    # stub is the via1 and 0.03 above and below it (the via1's metal2
    # overlap in one direction) and ends at the via1's outer edge; the
    # via2's overlap (0.045) is along the stub.
    set mid [expr {([G ng]-1)/2.0}]
    set sh [capcells::g [expr {$v1/2.0 + 0.03}]]
    dict for {k g} $map {
        lassign [split $k ,] i j
        set side [expr {[track_t $g] < $mid ? 1 : -1}]
        set xv [capcells::g [expr {[cx $i] - $side*[G stub_dx]}]]
        set y [cy $j]
        set xt [track_x $i $g]
        capcells::via2_at $xv $y
        set xa [expr {min($xt - $v1/2.0, $xv - $v2/2.0 - 0.045)}]
        set xb [expr {max($xt + $v1/2.0, $xv + $v2/2.0 + 0.045)}]
        capcells::paint_um m2 [capcells::g $xa] [capcells::g [expr {$y - $sh}]] [capcells::g $xb] [capcells::g [expr {$y + $sh}]]
        capcells::rect_c m1 $xt $y $pad_w [capcells::g [expr {$v1 + 0.06}]]
        capcells::via1_at $xt $y
    }
    # Top plate: a stripe a row, stripe_w over each unit's plate and
    # neck_w where it crosses a gap and a shield, from the spine (in the
    # outer dummy column) to the middle of the shield right of the last
    # column; the spine from row 0 up to the pin at the top edge.
    set xs [spine_xc]
    set sx1 [capcells::g [expr {$xs - $spine_w/2.0}]]
    set sx2 [capcells::g [expr {[lindex [shield_x $cols] 1] - 0.05}]]
    for {set j 0} {$j < $rows} {incr j} {
        set y [cy $j]
        capcells::paint_um m4 $sx1 [capcells::g [expr {$y - $neck_w/2.0}]] $sx2 [capcells::g [expr {$y + $neck_w/2.0}]]
        for {set i 0} {$i < $cols} {incr i} {
            set hw [stripe_half $i $j]
            capcells::paint_um m4 [capcells::g [expr {[cx $i] - [G px]}]] [capcells::g [expr {$y - $hw}]] \
                [capcells::g [expr {[cx $i] + [G px]}]] [capcells::g [expr {$y + $hw}]]
        }
    }
    capcells::paint_um m4 $sx1 [capcells::g [expr {[cy 0] - $neck_w/2.0}]] [capcells::g [expr {$xs + $spine_w/2.0}]] $ry2
    dict set out spine_x [capcells::mx $xs]
    return $out
}

proc layout::draw {} {
    variable anchors; variable unit_um; variable ring_w; variable bus_w
    capcells::init
    drc off
    geometry
    # A unit table entry beyond the room the pitch leaves is an error, not
    # a silent rule break.
    dict for {g s} $unit_um {
        if {$s > $layout::unit_max + 1e-9 || $s < [capcells::r capm_w]} { error "cdac: unit $g of $s um outside 1.0..$layout::unit_max" }
    }
    set map [cdac::pattern]
    set ext [extent]
    lassign [dict get $ext ring] rx1 ry1 rx2 ry2
    set sides [dict create]
    foreach s {p n} {
        set capcells::axis [expr {$s eq "n" ? [dict get $ext axis] : ""}]
        dict set sides $s [draw_side $s $map $ext]
    }
    set capcells::axis ""
    capcells::ring $rx1 $ry1 $rx2 $ry2 $ring_w
    # Ports in cdac.sym's order; the bits' labels were put by draw_side on
    # their buses, made ports here by name.
    set order [list topp topn]
    foreach s {p n} { foreach g [dict keys $cdac::groups] { lappend order [pin_of $s $g] } }
    lappend order vss
    set ylab [capcells::g [expr {$ry2 - 0.2}]]
    capcells::label_at topp [dict get $sides p spine_x] $ylab m4
    capcells::label_at topn [dict get $sides n spine_x] $ylab m4
    capcells::label_at vss [capcells::g [expr {$rx1 + 0.2}]] $ylab m3
    set i 0
    foreach name $order {
        incr i
        select clear
        # The label's own box: `port make` acts on the label under the box.
        set found 0
        foreach s {p n} {
            foreach g [dict keys $cdac::groups] {
                if {[pin_of $s $g] ne $name} continue
                set capcells::axis [expr {$s eq "n" ? [dict get $ext axis] : ""}]
                capcells::box_um [capcells::g [expr {$rx1 + 0.1}]] [bus_y $g] [capcells::g [expr {$rx1 + 0.1}]] [bus_y $g]
                set found 1
            }
        }
        set capcells::axis ""
        if {!$found} {
            switch -- $name {
                topp { capcells::box_um [dict get $sides p spine_x] $ylab [dict get $sides p spine_x] $ylab }
                topn { capcells::box_um [dict get $sides n spine_x] $ylab [dict get $sides n spine_x] $ylab }
                vss  { capcells::box_um [capcells::g [expr {$rx1 + 0.2}]] $ylab [capcells::g [expr {$rx1 + 0.2}]] $ylab }
            }
        }
        port make $i
    }
    # Anchors (um, as drawn).
    set anchors [dict create]
    # open: bp5's bus between its pin and column 0's first track (the
    # left ring side ends at x = -ring_gap, column 0's first track is
    # about 6.3 um in): erased, no unit of b5 on the p side reaches bp5.
    set yb [bus_y b5]
    set h [expr {$bus_w/2.0}]
    dict set anchors open [dict create box [list 1.0 [capcells::g [expr {$yb-$h}]] 3.0 [capcells::g [expr {$yb+$h}]]] \
        layer [capcells::t m2] net bp5]
    # mim: the first two vertically neighbouring units of the p side's
    # column 0 neither of which is b8 (so the b8 patch leaves the gap).
    set mims [dict get $sides p mims]
    for {set j 0} {$j < $cdac::rows - 1} {incr j} {
        set ga [dict get $map 0,$j]; set gb [dict get $map 0,[expr {$j+1}]]
        if {$ga ne "b8" && $gb ne "b8"} break
    }
    set ra [dict get $mims 0,$j]; set rb [dict get $mims 0,[expr {$j+1}]]
    dict set anchors mim [dict create a $ra b $rb layer [capcells::t mim] \
        gap [capcells::g [expr {[lindex $rb 1] - [lindex $ra 3]}]] space [capcells::r capm_sp] \
        groups [list $ga $gb] cells [list [list 0 $j] [list 0 [expr {$j+1}]]] \
        bottom_plate_space [capcells::r capm_bot_sp]]
    dict set anchors pitch [list [G Px] [G Py]]
    dict set anchors origin_p [list [cx 0] [cy 0]]
    set capcells::axis [dict get $ext axis]
    dict set anchors origin_n [list [capcells::mx [cx 0]] [cy 0]]
    set capcells::axis ""
    dict set anchors axis [dict get $ext axis]
    dict set anchors unit_um $unit_um
    dict set anchors bbox_um [dict get $ext ring]
    dict set anchors ring [dict create layers [list [capcells::t ptap] [capcells::t ptapc]] \
        outer [dict get $ext ring] width $ring_w]
    return $anchors
}
