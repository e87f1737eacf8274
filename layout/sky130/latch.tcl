# layout/sky130/latch.tcl -- the StrongARM comparator latch drawn in Magic
# for SKY130 (sourced by flow/layout.tcl inside a Magic session, kit loaded).
#
# Every transistor is drawn here (no generator, no library cell). The cell is
# mirror-symmetric about x = 0: each proc draws the left half and its mirror.
# Rows, bottom to top (y grows up):
#   R0  M0      tail switch, horizontal gate, centred on the axis
#   R1  M1|M2   input pair in one diffusion, the tail contact on the axis
#   R2  M3 M4   cross-coupled NMOS, one island each side
#   gap         cross-coupling: a poly stub from each gate line across the
#               axis to a poly contact on the other side's output column
#   R3  M5 M6   cross-coupled PMOS, gates shared with M3/M4 (one poly line)
#   R4  M7|M8   output reset, vdd contact on the axis
#   R5  M9|M10  internal-node reset, same clk gates as R4
#   n-tap (vdd) on top of the n-well; a p-tap ring (vss) around everything.
# The two stubs are parallel, so the outputs never cross; the one departure
# from mirror symmetry is that outp's stub runs lower in the gap than outn's
# (each leaves its gate line at the same height, then steps down or up).
# Each stub passes under the other output's li column and beside the other
# output's drain, so most of what it adds is outp-outn coupling. What is
# left shows as a systematic input offset of about +0.45 mV in the R+C
# extracted netlist (all three RC corners; 0.15 mV from C alone): the lower
# stub and the upper one see different neighbours. Tried and measured the
# same way: one output per met1 track crossing the axis (0.45 mV from C
# alone), a met2 hop twisting the tracks (over 1.5 mV), the stubs in the
# R1-R2 gap (-0.5 mV, taller), wider stubs (-0.85 mV).
#
# Units: microns everywhere; every coordinate is a multiple of the kit grid.
# layout::draw paints the current edit cell and returns the anchors dict that
# the planted-fault patches and the tests use instead of coordinates.

namespace eval layout {
    # Device sizes (um), as in the schematic (xschem/sky130/latch.sch); the
    # right-hand device of each pair mirrors the left one. LVS checks them.
    variable sizes {
        M0 {w 0.8  l 0.15}
        M1 {w 1.5  l 0.6}
        M3 {w 0.5  l 0.2}
        M5 {w 0.42 l 0.15}
        M7 {w 0.42 l 0.15}
        M9 {w 0.42 l 0.15}
    }
    variable R       ;# design rules (um), from the kit adapter
    variable T       ;# Magic paint type of each role, from the kit adapter
    variable grid
    variable anchors
    variable y       ;# row positions, set by layout::floorplan
}

proc layout::r {key} { variable R; dict get $R $key }
# As doubles: "1" or "2" would divide as integers.
proc layout::W {dev} { variable sizes; expr {double([dict get $sizes $dev w])} }
proc layout::L {dev} { variable sizes; expr {double([dict get $sizes $dev l])} }
proc layout::t {role} { variable T; dict get $T $role }

# Microns -> Magic internal units (exact multiple of the grid, or an error:
# an off-grid coordinate is a drawing bug, not something to round away).
proc layout::iu {um} {
    variable grid
    set n [expr {$um / $grid}]
    set k [expr {round($n)}]
    if {abs($n - $k) > 1e-6} { error "layout: $um um is off the $grid um grid" }
    return ${k}i
}
proc layout::box_um {x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
               [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
}
proc layout::paint_um {role x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2; paint [t $role] }
# Paint a box and its mirror image about x = 0 (a box on the axis is simply
# painted twice).
proc layout::sym {role x1 y1 x2 y2} {
    paint_um $role $x1 $y1 $x2 $y2
    paint_um $role [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
# Round a derived coordinate onto the grid (sums of rule values can pick up
# floating-point dust).
proc layout::g {v} {
    variable grid
    set s [format %.4f [expr {round($v / $grid) * $grid}]]
    set s [string trimright [string trimright $s 0] .]
    expr {$s eq "-0" || $s eq "" ? 0 : $s}
}

# Height of a column of contact cuts that fits in a diffusion of width w:
# as many cuts as fit at the minimum pitch, so the li column around it stays
# short and its ends are predictable.
proc layout::ct_span {w} {
    set ct [r ct]; set sp [r ct_sp]
    set n [expr {int(floor(($w - 2*[r diff_ct_enc] + $sp) / ($ct + $sp) + 1e-9))}]
    if {$n < 1} { error "layout: width $w too narrow for a contact" }
    return [g [expr {$n*$ct + ($n-1)*$sp}]]
}

# One diffusion strip with vertical gates (channel width w along y) from
# y0. cols: {c x} for a contact column centred at x, {g x l} for a gate of
# length l centred at x. Draws diffusion, gate poly (with end caps, the caller
# extends poly for contacts), contact columns and the li over them.
# Returns a dict: diffusion box, li top/bottom of the contact columns.
proc layout::strip {kind y0 w cols} {
    set enc [r diff_ct_enc]; set h [expr {[r ct]/2.0}]
    set first [lindex $cols 0]; set last [lindex $cols end]
    if {[lindex $first 0] ne "c" || [lindex $last 0] ne "c"} { error "layout: strip must start and end with a contact" }
    # Columns may be listed either way round (mirrored halves).
    set x1 [g [expr {min([lindex $first 1], [lindex $last 1]) - $h - $enc}]]
    set x2 [g [expr {max([lindex $first 1], [lindex $last 1]) + $h + $enc}]]
    paint_um $kind $x1 $y0 $x2 [g [expr {$y0 + $w}]]
    if {$kind eq "ndiff"} { ndiff_extent [expr {max(abs($x1), abs($x2))}] }
    set span [ct_span $w]
    set cy1 [g [expr {$y0 + ($w - $span)/2.0}]]
    set cy2 [g [expr {$cy1 + $span}]]
    set liy1 [g [expr {$cy1 - [r li_ct_dir]}]]
    set liy2 [g [expr {$cy2 + [r li_ct_dir]}]]
    foreach c $cols {
        lassign $c what x l
        if {$what eq "c"} {
            paint_um ${kind}c [g [expr {$x-$h}]] $cy1 [g [expr {$x+$h}]] $cy2
            paint_um li [g [expr {$x-$h}]] $liy1 [g [expr {$x+$h}]] $liy2
        } else {
            set p1 [g [expr {$x - $l/2.0}]]; set p2 [g [expr {$x + $l/2.0}]]
            paint_um poly $p1 [g [expr {$y0 - [r poly_endcap]}]] $p2 [g [expr {$y0 + $w + [r poly_endcap]}]]
        }
    }
    return [dict create x1 $x1 x2 $x2 y1 $y0 y2 [g [expr {$y0+$w}]] ct1 $cy1 ct2 $cy2 li1 $liy1 li2 $liy2]
}

# The widest |x| of NMOS diffusion so far (the ring keeps its spacing).
proc layout::ndiff_extent {x} { variable ndiff_x; set ndiff_x [expr {max($ndiff_x, $x)}] }

# Centre-to-centre distance from a contact column to the next gate.
proc layout::ct_to_gate {l} { g [expr {[r ct]/2.0 + [r ct_gate] + $l/2.0}] }

# A poly contact at (x, y): poly pad, licon, li pad and (m1 = 1) an mcon on
# it; the caller draws the met1. dir says which way the poly pad gets its
# one-direction enclosure (x or y), ldir (default: dir) the same for li.
proc layout::poly_contact {x y {dir x} {m1 1} {ldir {}}} {
    if {$ldir eq ""} { set ldir $dir }
    set h [expr {[r ct]/2.0}]
    set ex [expr {$dir eq "x" ? [r pc_enc_dir] : [r pc_enc]}]
    set ey [expr {$dir eq "x" ? [r pc_enc] : [r pc_enc_dir]}]
    paint_um poly [g [expr {$x-$h-$ex}]] [g [expr {$y-$h-$ey}]] [g [expr {$x+$h+$ex}]] [g [expr {$y+$h+$ey}]]
    paint_um pc [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]
    set lx [expr {$ldir eq "x" ? $h + [r li_ct_dir] : $h}]
    set ly [expr {$ldir eq "x" ? $h : $h + [r li_ct_dir]}]
    paint_um li [g [expr {$x-$lx}]] [g [expr {$y-$ly}]] [g [expr {$x+$lx}]] [g [expr {$y+$ly}]]
    if {$m1} { mcon_at $x $y }
}
# An mcon cut at (x, y) on existing li (no metal: the caller draws the wire).
proc layout::mcon_at {x y} {
    set h [expr {[r ct]/2.0}]
    paint_um mcon [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]
}
# Two mcon arrays along a rail, |x| from 0.1 to mx, leaving bare metal on
# the axis for the pin label.
proc layout::mcon_pair {mx y1 y2} { sym mcon 0.1 $y1 $mx $y2 }

# A via1 at (x, y) with the met2 pad that gives it the one-direction
# enclosure vertically (the met2 clk trunk runs vertically).
proc layout::via1_at {x y} {
    set h [expr {[r via1]/2.0}]
    paint_um via1 [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]
    set e [expr {$h + [r via1_enc_dir]}]
    paint_um m2 [g [expr {$x-$h}]] [g [expr {$y-$e}]] [g [expr {$x+$h}]] [g [expr {$y+$e}]]
}

# Row positions from the rules: each gap is the largest of the spacings that
# meet across it (written out so a rule change moves the rows).
proc layout::floorplan {} {
    variable y
    set ct [r ct]; set h [expr {$ct/2.0}]
    # R0: M0, horizontal gate: contact row, gate, contact row.
    set y0 0.0
    set m0h [g [expr {2*([r diff_ct_enc] + $ct + [r ct_gate]) + [L M0]}]]
    # R1 above R0: diffusion spacing (the input gates' end caps also clear M0).
    set y1 [g [expr {$y0 + $m0h + max([r diff_sp], [r poly_endcap] + [r poly_diff_sp])}]]
    # R1's gate contacts sit above it; R2 clears their poly pads.
    set inpc [g [expr {$y1 + [W M1] + [r pc_ndiff_sp] + $h}]]
    set y2 [g [expr {$inpc + $h + [r pc_enc] + [r poly_sp] + [r poly_endcap]}]]
    # Gap R2 -> R3, the cross-coupling: outp's stub crosses the axis at ya,
    # outn's at yb; both leave their gate lines at yj, half way. A stub
    # clears the other's contact pad (0.08 past the cut in y) by poly
    # spacing; R3 clears the upper contact.
    set g0 [g [expr {$y2 + [W M3]}]]
    set ya [g [expr {$g0 + [r pc_ndiff_sp] + $h}]]
    set s [expr {$h + [r pc_enc_dir] + [r poly_sp] + [r poly_w]/2.0}]
    set yj [g [expr {$ya + $s}]]
    set yb [g [expr {$yj + $s}]]
    set y3 [g [expr {$yb + $h + [r pc_pdiff_sp]}]]
    set y4 [g [expr {$y3 + [W M5] + [r diff_sp]}]]
    set y5 [g [expr {$y4 + [W M7] + [r diff_sp]}]]
    set clkpc [g [expr {$y5 + [W M9] + [r pc_pdiff_sp] + $h}]]
    # n-tap: clears the clk poly contacts (licon.14 holds for taps too), its
    # li clears their li pads, the tap clears the clk poly (poly.5), its met1
    # rail clears the clk bar (via-high).
    set yt [g [expr {max($clkpc + $h + [r pc_ndiff_sp],
                         $clkpc + $h + [r li_sp] - [r tap_ct_dir],
                         $clkpc + $h + [r pc_enc] + [r poly_tap_sp],
                         $clkpc + [r via1]/2.0 + [r m1_sp] + [r m1_ct_enc] - [r tap_ct_dir])}]]
    set y [dict create y0 $y0 m0h $m0h y1 $y1 inpc $inpc y2 $y2 g0 $g0 ya $ya yj $yj yb $yb \
               y3 $y3 y4 $y4 y5 $y5 clkpc $clkpc yt $yt]
}
proc layout::Y {k} { variable y; dict get $y $k }

# ---- the devices ----------------------------------------------------------

# M0: W = 1 along x, centred, gate horizontal. Its clk gate is contacted at
# both ends (symmetry) and joined by a met1 bar that carries a via1 on the
# axis to the met2 clk trunk.
proc layout::draw_tail {} {
    set h [expr {[r ct]/2.0}]; set e [r diff_ct_enc]
    set y0 [Y y0]; set w [W M0]
    paint_um ndiff [g [expr {-$w/2}]] $y0 [g [expr {$w/2}]] [g [expr {$y0+[Y m0h]}]]
    ndiff_extent [expr {$w/2}]
    set span [ct_span $w]
    set cx [expr {$span/2.0}]
    set vss1 [g [expr {$y0 + $e}]];            set vss2 [g [expr {$vss1 + [r ct]}]]
    set gy1 [g [expr {$vss2 + [r ct_gate]}]];  set gy2 [g [expr {$gy1 + [L M0]}]]
    set t1 [g [expr {$gy2 + [r ct_gate]}]];    set t2 [g [expr {$t1 + [r ct]}]]
    set lix [g [expr {$cx + [r li_ct_dir]}]]
    foreach {a b} [list $vss1 $vss2 $t1 $t2] {
        paint_um ndiffc [expr {-$cx}] $a $cx $b
        paint_um li [expr {-$lix}] $a $lix $b
    }
    # Gate contacts: far enough out that their li pads clear the row li.
    set gy [g [expr {($gy1+$gy2)/2.0}]]
    set pcx [g [expr {max($lix + [r li_sp] + $h, $w/2 + [r pc_ndiff_sp] + $h)}]]
    paint_um poly [expr {-$pcx}] $gy1 $pcx $gy2
    poly_contact [expr {-$pcx}] $gy y
    poly_contact $pcx $gy y
    # clk bar: via-high so the via1 on the axis sits inside it.
    set vh [expr {[r via1]/2.0}]
    set bx [g [expr {$pcx + $h + [r m1_ct_dir]}]]
    paint_um m1 [expr {-$bx}] [g [expr {$gy-$vh}]] $bx [g [expr {$gy+$vh}]]
    via1_at 0 $gy
    dict set ::layout::anchors m0 [dict create gate_y $gy vss_li [list [expr {-$lix}] $vss1 $lix $vss2] \
                                     tail_li [list [expr {-$lix}] $t1 $lix $t2]]
    return $gy
}

# M1/M2 in one diffusion: xn | inp | tail | inn | xp. The tail contact is on
# the axis; the gate contacts are above the strip (below it is M0).
proc layout::draw_input_pair {} {
    set l [L M1]
    set p [expr {2*[ct_to_gate $l]}]
    set s [strip ndiff [Y y1] [W M1] [list [list c [expr {-$p}]] [list g [expr {-$p/2}] $l] \
              {c 0} [list g [expr {$p/2}] $l] [list c $p]]]
    # Poly up from each gate into its contact; li pads take the x enclosure.
    set pcy [Y inpc]; set h [expr {[r ct]/2.0}]
    foreach sx {-1 1} {
        set x [expr {$sx*$p/2}]
        paint_um poly [g [expr {$x-$l/2}]] [dict get $s y2] [g [expr {$x+$l/2}]] [g [expr {$pcy+$h}]]
        poly_contact $x $pcy x
    }
    # Input pads (met1, the pin shapes): as wide as the gate, grown in y to
    # the met1 minimum area.
    set pads {}
    set hw [expr {max($l/2, $h + [r m1_ct_dir])}]
    foreach sx {-1 1} {
        set x [expr {$sx*$p/2}]
        set b [list [g [expr {$x-$hw}]] [g [expr {$pcy-$h-[r m1_ct_enc]-0.02}]] \
                    [g [expr {$x+$hw}]] [g [expr {$pcy+$h+[r m1_ct_enc]+0.03}]]]
        paint_um m1 {*}$b
        lappend pads $b
    }
    dict set ::layout::anchors pads_in $pads
    return [dict merge $s [dict create pitch $p]]
}

# Tail: M0's drain row to the pair's tail contact, li on the axis.
proc layout::draw_tail_link {pair} {
    set t [dict get $::layout::anchors m0 tail_li]
    paint_um li [expr {-[r ct]/2.0}] [lindex $t 1] [expr {[r ct]/2.0}] [dict get $pair li1]
}

# M3/M4 and M5/M6: same x columns, one poly line per side from the NMOS gate
# to the PMOS gate (an inverter each side). Left: [xn|vdd  gate  outn].
proc layout::draw_cross_pair {} {
    # Columns at the pitch of the longer gate, so both rows line up.
    set d [ct_to_gate [expr {max([L M3], [L M5])}]]
    set xo [output_column]                       ;# outn column (inner)
    set xg [g [expr {$xo + $d}]]                 ;# gate
    set xx [g [expr {$xg + $d}]]                 ;# xn (NMOS) / vdd (PMOS) column
    foreach sx {-1 1} {
        set n [strip ndiff [Y y2] [W M3] [list [list c [expr {$sx*$xx}]] [list g [expr {$sx*$xg}] [L M3]] [list c [expr {$sx*$xo}]]]]
        set pm [strip pdiff [Y y3] [W M5] [list [list c [expr {$sx*$xx}]] [list g [expr {$sx*$xg}] [L M5]] [list c [expr {$sx*$xo}]]]]
    }
    # One gate line per side through the gap, wide between the end caps:
    # a wide line keeps the resistance from the stubs' join to the NMOS and
    # PMOS gates small.
    set w [gap_line_w]
    sym poly [g [expr {$xg-$w/2}]] [g [expr {[dict get $n y2] + [r poly_endcap]}]] \
             [g [expr {$xg+$w/2}]] [g [expr {[dict get $pm y1] - [r poly_endcap]}]]
    return [dict create xo $xo xg $xg xx $xx n $n p $pm]
}

# x of the stub's poly contact: as far out as the other gate line allows.
proc layout::stub_contact_x {} {
    set xg [g [expr {[output_column] + [ct_to_gate [expr {max([L M3], [L M5])}]]}]]
    g [expr {$xg - [gap_line_w]/2 - [r poly_sp] - [r ct]/2.0 - [r pc_enc]}]
}
# Width of the cross-coupled gate lines in the gap (a layout choice).
proc layout::gap_line_w {} { expr {max(0.4, [L M3], [L M5])} }

# Gate pitch of the reset rows (M7/M9 share their gate lines).
proc layout::reset_pitch {} { ct_to_gate [expr {max([L M7], [L M9])}] }
# x of the outn/outp columns: the reset rows' drain columns, so the output
# li runs straight from R2 to R4; never closer to the axis than the two
# NMOS islands allow (diffusion spacing across the axis).
proc layout::output_column {} {
    g [expr {max(2*[reset_pitch], [r diff_sp]/2 + [r ct]/2 + [r diff_ct_enc])}]
}

# Cross-coupling in the gap: outp's stub leaves the left gate line at yj,
# steps down to ya next to the axis, crosses it and ends in a poly contact
# inside the right gate line, whose li pad joins the right (outp) output
# column. outn's stub is its mirror, stepping up to yb. Both join their gate
# lines at the same height, so the poly from each output to its NMOS and
# PMOS gates is the same on both sides (stubs joining at ya and yb gave
# 0.1 mV more offset). The contact sits as far
# out as the other gate line allows (poly spacing), its li pad takes the
# one-way enclosure in x. A met1 pad on each output column (mcon) carries
# the pin. Returns the contact's x.
proc layout::draw_cross_wires {cp} {
    set h [expr {[r ct]/2.0}]
    set xo [dict get $cp xo]; set xg [dict get $cp xg]
    set xc [stub_contact_x]
    if {$xc > $xo} { error "layout: stub contact outside the output column" }
    set pw [expr {[r poly_w]/2.0}]
    # x of each stub's jog: the two joins at yj keep poly spacing across the
    # axis.
    set xj [g [expr {[r poly_sp]/2.0 + $pw}]]
    set yj [Y yj]
    foreach {sx y} [list 1 [Y ya] -1 [Y yb]] {
        # stub (sx: side of its contact): from the far gate line at yj to the
        # jog, along the jog to y, across the axis to the contact.
        paint_um poly [expr {-$sx*$xg}] [g [expr {$yj-$pw}]] [expr {-$sx*($xj-$pw)}] [g [expr {$yj+$pw}]]
        paint_um poly [expr {-$sx*($xj+$pw)}] [g [expr {min($y,$yj)-$pw}]] [expr {-$sx*($xj-$pw)}] [g [expr {max($y,$yj)+$pw}]]
        paint_um poly [expr {-$sx*($xj+$pw)}] [g [expr {$y-$pw}]] [expr {$sx*$xc}] [g [expr {$y+$pw}]]
        poly_contact [expr {$sx*$xc}] $y y 0 x
        # Fill between the contact pad and the jog on the jog's side (the
        # pad is taller than the stub: no notch).
        set pe [expr {[r ct]/2.0 + [r pc_enc_dir]}]
        set yf [expr {$y > $yj ? $y - $pe : $y + $pe}]
        paint_um poly [expr {-$sx*($xj+$pw)}] $y [expr {$sx*$xc}] [g $yf]
        set lx [g [expr {$xc - $h - [r li_ct_dir]}]]
        paint_um li [expr {$sx*$lx}] [g [expr {$y-$h}]] [expr {$sx*$xo}] [g [expr {$y+$h}]]
    }
    dict set ::layout::anchors stub_contacts [list [expr {-$xc}] [Y yb] $xc [Y ya]]
    # A met1 pin pad on each output column at yj (between the two joins).
    set e [expr {$h + [r m1_ct_enc] + 0.03}]     ;# 0.29 square: met1 min area
    set pads {}
    foreach sx {-1 1} {
        mcon_at [expr {$sx*$xo}] $yj
        set b [list [g [expr {$sx*$xo - $e}]] [g [expr {$yj - $e}]] [g [expr {$sx*$xo + $e}]] [g [expr {$yj + $e}]]]
        paint_um m1 {*}$b
        lappend pads $b
    }
    dict set ::layout::anchors pads_out $pads
    return $xc
}

# M7/M8 (R4) and M9/M10 (R5): vdd on the axis, clk gates shared by both
# rows, contacted above R5 and joined by the top clk bar.
proc layout::draw_resets {} {
    set d [reset_pitch]; set h [expr {[r ct]/2.0}]
    set xc [output_column]
    foreach row {r4 r5} dev {M7 M9} yk {y4 y5} {
        set l [L $dev]
        set cols [list [list c [expr {-$xc}]] [list g [expr {-$d}] $l] {c 0} [list g $d $l] [list c $xc]]
        set $row [strip pdiff [Y $yk] [W $dev] $cols]
    }
    # The clk gates run through from R4 to the contact row above R5.
    set cy [Y clkpc]
    set l [expr {min([L M7], [L M9])}]
    sym poly [g [expr {$d-$l/2}]] [dict get $r4 y2] [g [expr {$d+$l/2}]] [g [expr {$cy + $h + [r pc_enc]}]]
    poly_contact [expr {-$xc}] $cy x
    poly_contact $xc $cy x
    set vh [expr {[r via1]/2.0}]
    set bx [g [expr {$xc + $h + [r m1_ct_dir]}]]
    set bar [list [expr {-$bx}] [g [expr {$cy-$vh}]] $bx [g [expr {$cy+$vh}]]]
    paint_um m1 {*}$bar
    via1_at 0 $cy
    dict set ::layout::anchors clk_bar $bar
    return [dict create r4 $r4 r5 $r5 d $d xc $xc]
}

# xn / xp: met1 trunk outside the devices, joined to M1 (R1), M3 (R2) and
# M9 (R5) by horizontal met1 stubs.
proc layout::draw_internal_nodes {pair cp rs} {
    set h [expr {[r ct]/2.0}]
    # Trunk just outside the R2 xn contact's met1 stub end.
    set tx2 [g [expr {[dict get $cp xx] + $h + [r m1_ct_dir]}]]
    set tx1 [g [expr {$tx2 + [r m1_w]}]]
    # On each contact column: R1's top cut (short trunk), R2's and R5's
    # middle.
    set y1 [g [expr {[dict get $pair ct2] - $h}]]
    set y2 [g [expr {([dict get $cp n ct1] + [dict get $cp n ct2]) / 2.0}]]
    set y5 [g [expr {([dict get $rs r5 ct1] + [dict get $rs r5 ct2]) / 2.0}]]
    set ex [expr {$h + [r m1_ct_dir]}]; set ey [expr {$h + [r m1_ct_enc]}]
    if {[dict get $pair pitch] + $ex > $tx1} { error "layout: input pair wider than the xn trunk" }
    foreach sx {-1 1} {
        foreach {x yy} [list [dict get $pair pitch] $y1 [dict get $cp xx] $y2 [dict get $rs xc] $y5] {
            mcon_at [expr {$sx*$x}] $yy
            # From the trunk's outer edge to m1_ct_dir past the cut.
            paint_um m1 [expr {$sx*$tx1}] [g [expr {$yy-$ey}]] [g [expr {$sx*($x-$ex)}]] [g [expr {$yy+$ey}]]
        }
        paint_um m1 [expr {$sx*$tx1}] [g [expr {$y1-$ey}]] [expr {$sx*$tx2}] [g [expr {$y5+$ey}]]
    }
    dict set ::layout::anchors xn_trunk [list [expr {-$tx1}] [g [expr {$y1-$ey}]] [expr {-$tx2}] [g [expr {$y5+$ey}]]]
}

# Names of the internal nets on their own paint (labels, not ports): the
# extraction then calls xn, xp and tail what the schematic calls them, so
# flow/pex.tcl can give each extracted device its schematic name and order
# (and the mismatch Monte Carlo the same draw per device in both views).
# M1 (gate inp, left pad) drains into the left trunk: xn; M2 into the right.
proc layout::net_labels {} {
    set a $::layout::anchors
    lassign [dict get $a xn_trunk] x1 y1 x2 y2
    set x [g [expr {($x1 + $x2)/2.0}]]; set y [g [expr {($y1 + $y2)/2.0}]]
    foreach {name lx} [list xn $x xp [expr {-$x}]] {
        box_um $lx $y $lx $y
        label $name c [t m1]
    }
    lassign [dict get $a m0 tail_li] x1 y1 x2 y2
    set y [g [expr {($y1 + $y2)/2.0}]]
    box_um 0 $y 0 $y
    label tail c [t li]
}

# Output columns (li) from R2 to R4; vdd columns (li) up to the n-tap.
proc layout::draw_li_columns {cp rs} {
    set h [expr {[r ct]/2.0}]
    set xo [dict get $cp xo]; set xx [dict get $cp xx]
    sym li [g [expr {$xo-$h}]] [dict get $cp n li1] [g [expr {$xo+$h}]] [dict get $rs r4 li2]
    set top [g [expr {[Y yt] + [r tap_ct_dir] + [r ct]}]]
    sym li [g [expr {$xx-$h}]] [dict get $cp p li1] [g [expr {$xx+$h}]] $top
    paint_um li [expr {-$h}] [dict get $rs r4 li1] $h $top
}

# N-tap on top of the well, met1 vdd rail over it; the n-well.
proc layout::draw_ntap {cp} {
    set h [expr {[r ct]/2.0}]
    set yt [Y yt]
    set xx [dict get $cp xx]
    set nx [g [expr {$xx + $h + [r diff_ct_enc]}]]         ;# as wide as the PMOS rows
    set cx [g [expr {$nx - [r tap_ct_dir]}]]
    set c1 [g [expr {$yt + [r tap_ct_dir]}]]; set c2 [g [expr {$c1 + [r ct]}]]
    set t2 [g [expr {$c2 + [r tap_ct_dir]}]]
    paint_um ntap [expr {-$nx}] $yt $nx $t2
    paint_um ntapc [expr {-$cx}] $c1 $cx $c2
    set lx [g [expr {$cx + [r li_ct_dir]}]]
    paint_um li [expr {-$lx}] $c1 $lx $c2
    set mx [g [expr {$cx - 0.185}]]
    mcon_pair $mx $c1 $c2
    set rail [list [g [expr {-$mx-[r m1_ct_dir]}]] [g [expr {$c1-[r m1_ct_enc]}]] \
                   [g [expr {$mx+[r m1_ct_dir]}]] [g [expr {$c2+[r m1_ct_enc]}]]]
    paint_um m1 {*}$rail
    set wx [g [expr {$nx + [r nwell_enc]}]]
    set well [list [expr {-$wx}] [g [expr {[Y y3] - [r nwell_enc]}]] $wx [g [expr {$t2 + [r nwell_enc]}]]]
    paint_um nwell {*}$well
    dict set ::layout::anchors vdd_rail $rail
    dict set ::layout::anchors nwell $well
    return $well
}

# The p-tap guard ring (vss): a closed band of p+ tap around every device,
# contacted on all four sides, li all the way round, a met1 rail on the
# bottom side. Contact strips stop short of the corners so each keeps its
# one-direction tap enclosure.
proc layout::draw_ring {well} {
    set h [expr {[r ct]/2.0}]
    set wr [g [expr {[r ct] + 2*[r diff_ct_enc]}]]        ;# band width
    variable ndiff_x
    set ix [g [expr {max([lindex $well 2] + [r ptap_nwell_sp], $ndiff_x + [r diff_sp])}]]
    set iy1 [g [expr {[Y y0] - [r diff_sp]}]]
    set iy2 [g [expr {[lindex $well 3] + [r ptap_nwell_sp]}]]
    set ox [g [expr {$ix + $wr}]]; set oy1 [g [expr {$iy1 - $wr}]]; set oy2 [g [expr {$iy2 + $wr}]]
    # Tap band: four sides.
    paint_um ptap [expr {-$ox}] $oy1 $ox $iy1
    paint_um ptap [expr {-$ox}] $iy2 $ox $oy2
    sym ptap $ix $iy1 $ox $iy2
    # Contacts (centre line of the band) and li over them, closed all round.
    set cxa [g [expr {$ix + [r diff_ct_enc]}]]; set cxb [g [expr {$cxa + [r ct]}]]
    set cb1 [g [expr {$oy1 + [r diff_ct_enc]}]]; set cb2 [g [expr {$cb1 + [r ct]}]]
    set ct1 [g [expr {$iy2 + [r diff_ct_enc]}]]; set ct2 [g [expr {$ct1 + [r ct]}]]
    set hx [g [expr {$cxa - [r ct_sp]}]]
    sym ptapc $cxa $iy1 $cxb $iy2
    paint_um ptapc [expr {-$hx}] $cb1 $hx $cb2
    paint_um ptapc [expr {-$hx}] $ct1 $hx $ct2
    sym li $cxa $cb1 $cxb $ct2
    paint_um li [expr {-$cxb}] $cb1 $cxb $cb2
    paint_um li [expr {-$cxb}] $ct1 $cxb $ct2
    # vss rail on the bottom side.
    set mx [g [expr {$hx - 0.1}]]
    mcon_pair $mx $cb1 $cb2
    set rail [list [g [expr {-$mx-[r m1_ct_dir]}]] [g [expr {$cb1-[r m1_ct_enc]}]] \
                   [g [expr {$mx+[r m1_ct_dir]}]] [g [expr {$cb2+[r m1_ct_enc]}]]]
    paint_um m1 {*}$rail
    # M0's source row joins the ring's li.
    set v [dict get $::layout::anchors m0 vss_li]
    paint_um li [lindex $v 0] $cb1 [lindex $v 2] [lindex $v 3]
    dict set ::layout::anchors vss_rail $rail
    dict set ::layout::anchors ring [dict create layers [list [t ptap] [t ptapc]] \
        outer [list [expr {-$ox}] $oy1 $ox $oy2] inner [list [expr {-$ix}] $iy1 $ix $iy2] width $wr]
}

# The clk trunk: met2 on the axis from M0's gate bar to the top clk bar. It
# crosses both cross-coupling stubs alike.
proc layout::draw_clk_trunk {gy} {
    set w [expr {[r m2_w]/2.0}]
    paint_um m2 [expr {-$w}] $gy $w [Y clkpc]
}

# Pin labels on metal the cell itself paints, made ports in the order of
# the schematic's .subckt line (vdd vss clk inp inn outp outn = 1..7).
proc layout::pins {} {
    set a $::layout::anchors
    set clk [dict get $a clk_bar]
    lassign [dict get $a pads_out] on op
    lassign [dict get $a pads_in] pl pr
    set cy {{b} {expr {([lindex $b 1] + [lindex $b 3]) / 2.0}}}
    set cx {{b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}}
    # Label points: on each pin's metal, clear of contact cuts.
    set pins [list \
        vdd  0.0 [apply $cy [dict get $a vdd_rail]] m1 \
        vss  0.0 [apply $cy [dict get $a vss_rail]] m1 \
        clk  0.24 [apply $cy $clk] m1 \
        inp  [apply $cx $pl] [expr {[lindex $pl 3] - 0.025}] m1 \
        inn  [apply $cx $pr] [expr {[lindex $pr 3] - 0.025}] m1 \
        outp [apply $cx $op] [expr {[lindex $op 3] - 0.025}] m1 \
        outn [apply $cx $on] [expr {[lindex $on 3] - 0.025}] m1]
    set i 0
    foreach {name x y role} $pins {
        incr i
        set x [g $x]; set y [g $y]
        box_um $x $y $x $y
        label $name c [t $role]
        port make $i
        dict set ::layout::anchors pins $name [list $x $y [t $role]]
    }
}

# Draw the whole cell into the current edit cell; returns the anchors.
proc layout::draw {} {
    variable R; variable T; variable grid; variable anchors
    set R [kit::get rules_um]
    set T [kit::get magic_types]
    set grid [kit::get grid_um]
    set anchors [dict create]
    variable ndiff_x 0.0
    units internal
    floorplan
    set gy [draw_tail]
    set pair [draw_input_pair]
    draw_tail_link $pair
    set cp [draw_cross_pair]
    draw_cross_wires $cp
    set rs [draw_resets]
    draw_internal_nodes $pair $cp $rs
    draw_li_columns $cp $rs
    set well [draw_ntap $cp]
    draw_ring $well
    draw_clk_trunk $gy
    pins
    net_labels
    # Fault anchors (microns). open_net: outp's li column between its pin
    # pad and the height of outn's stub; cutting it parts the drains above
    # (M6, M8) from M4's drain, the pin and M3/M5's gates (li1, the first
    # interconnect layer, carries the outputs between rows). spacing:
    # the facing edges of the inp and inn pads (met1, different nets): right
    # edge of a, left edge of b.
    set xo [dict get $cp xo]
    set y1 [g [expr {[Y yj] + [r ct]/2.0 + 0.02}]]
    set y2 [g [expr {[Y yb] - [r ct]/2.0 - 0.02}]]
    if {$y2 - $y1 < [r li_sp]} { error "layout: no room for the open-net cut" }
    dict set anchors open_net [dict create net outp layer [t li] \
        box [list [g [expr {$xo - 0.1}]] $y1 [g [expr {$xo + 0.1}]] $y2]]
    lassign [dict get $anchors pads_in] pl pr
    dict set anchors spacing [dict create layer [t m1] nets {inp inn} axis x \
        a $pl b $pr gap [g [expr {[lindex $pr 0] - [lindex $pl 2]}]]]
    dict set anchors bbox_um [dict get $anchors ring outer]
    return $anchors
}
