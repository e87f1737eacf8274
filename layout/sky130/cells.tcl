# layout/sky130/cells.tcl -- reusable layout procs for SKY130 analog blocks
# (sourced by layout/sky130/comparator.tcl inside a Magic session, kit
# loaded). Namespace `cells`; microns everywhere, snapped to the kit grid.
#
# The drawing model (so the C-DAC and the top level can reuse it):
#   * A device is drawn from paint by one proc: cells::mos (any W, L and
#     finger count, contact columns sized to W, a poly gate contact),
#     cells::tap (a p-tap or n-tap well contact), cells::res
#     (res_xhigh_po: xpolyres body, 2.16 um xpolycontact heads, folded in
#     segments when long), cells::dummy_res (a poly dummy of the same width
#     and length, tied to vss, at the ends of each matched group).
#     A schematic line of m > 1 is drawn as m fingers of the schematic's W
#     (the models are binned by W: a unit of another W simulates
#     differently); a line of m = 1 as one gate of its full W.
#   * Devices sit in ROWS (cells::row_*): every device of a row is aligned on
#     the row's channel side; each terminal ends in an mcon on li and leaves
#     the row as a vertical met1 STUB into the channel above or below
#     (source/drain one way, gate the other).
#   * GROUPS are one schematic cell's devices in a row, listed in
#     mirror-symmetric order (a pair's right device is the left one's mirror:
#     its source/drain columns swapped), centred on the group's axis.
#   * CHANNELS between rows hold horizontal met2 TRACKS, one per net there,
#     packed left-edge under the vertical constraints of facing stubs
#     (cells::assign_tracks). A net in several channels gets one vertical
#     met3 RISER with a via2 on each of its tracks (cells::place_risers);
#     differential pairs get mirror-image risers.
#   * A closed p-tap guard ring (vss) around everything (cells::ring), joined
#     to the vss track of the lowest channel.
#   * cells::build does it all from a list of rows; x is settled first (a
#     dry run of the rows gives every terminal's x, then risers and tracks),
#     then y (channel heights from their track counts), then the drawing.
# Every wire is a cells::route, every layer change a cells::via_stack.

namespace eval cells {
    variable grid 0.005
    variable T            ;# Magic types by role
    # Design rules used below (um, SKY130 names), the kit's rules_um merged in.
    variable R
    # Routing pitches (um): met1 stub width, met2 track height and pitch,
    # met3 riser width and minimum gap.
    variable stub_w 0.26
    variable track_h 0.28
    variable track_pitch 0.48
    variable riser_w 0.33
    variable riser_gap 0.30
    # Risers run the height of the cell side by side: a differential pair's
    # risers keep this far from any other net's (not just met3.2's 0.3), so
    # that what they couple to is small beside their own capacitance.
    variable riser_clear 1.5
    # Clock (switching) nets kept away from the quiet differential nets:
    # no clock track on the two tracks either side of a quiet net's track
    # where their spans overlap, and clock risers at least noisy_clear from
    # quiet risers (a clock edge coupled into one side of a pair is an
    # offset). Set by the caller before cells::build (net lists).
    variable noisy {}
    variable quiet {}
    variable noisy_clear 5.0
    variable noisy_tracks 2
    # The latch's regenerating nodes: no other net's track on the two
    # tracks either side of theirs (each sees only its partner and the
    # same surroundings as the other).
    variable alone {}
    # Differential pairs whose tracks share one span in every channel (the
    # union of the two): a stub of another net between the two tracks' ends
    # would otherwise cross one track of the pair and not the other.
    variable union {}
    # Mirror axis of a differential pair's risers (first net of the pair ->
    # x): the two risers placed mirror-symmetric about it (before the
    # balance of track lengths), as the pair's devices are.
    variable riser_axis {}
    # Track extensions that balance a differential pair's wiring
    # capacitance where its surroundings are not mirror images ({net
    # channel} -> um; > 0 extends the track's right end, < 0 its left end).
    variable track_extend {}
    # Order imposed on a channel's tracks ({net channel} -> nets that must
    # lie on lower tracks), besides the order the facing stubs impose: a
    # quiet net kept between a differential pair's tracks and a clock
    # track above them, so that the clock couples into neither.
    variable track_above {}
    # Risers placed right after the pairs (and the power nets' extra
    # risers), before the rest: a list of {net ?x?}, x the wanted place
    # (default: where the net's tracks are shortest). A net whose riser
    # would otherwise come late and land far from its devices, or one
    # that would take a place another net needs, is put first here.
    variable riser_first {}
    # Quiet nets' risers kept clear of these nets' terminals in the rows
    # they cross (net -> um, from the riser's edge): a riser of a pair that
    # runs beside a clock's gate stub through a row couples that clock into
    # one side of the pair.
    variable stub_clear {}
    # Devices (row item names) whose gates are contacted at every finger
    # and joined by an li and met1 strap along the poly bar: through the
    # bar alone a wide multi-finger gate (48 ohm/sq) is an RC of a tenth
    # of a nanosecond, slow enough to hold part of the last input.
    variable gate_strap {}
    variable terms {}     ;# terminal records: net x y row dir
}

proc cells::init {} {
    variable R; variable T
    set R [kit::get rules_um]
    set T [dict merge [kit::get magic_types] {xpc xpolycontact xres xpolyres m3 metal3 via2 via2 ptap psd ptapc psc ntap nsd ntapc nsc}]
    variable terms {}
}
proc cells::r {k} { variable R; dict get $R $k }
proc cells::t {role} { variable T; dict get $T $role }

# Snap a coordinate to the grid (sums of rule values pick up float dust).
proc cells::g {v} {
    variable grid
    set s [format %.4f [expr {round($v / $grid) * $grid}]]
    set s [string trimright [string trimright $s 0] .]
    expr {$s eq "-0" || $s eq "" ? 0 : $s}
}
proc cells::iu {um} { variable grid; return [expr {round($um / $grid)}]i }
proc cells::box_um {x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
               [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
}
# Paint one rectangle of a role (or a raw Magic type).
proc cells::paint_um {role x1 y1 x2 y2} {
    variable T
    box_um $x1 $y1 $x2 $y2
    paint [expr {[dict exists $T $role] ? [dict get $T $role] : $role}]
}
# A square cut of size s centred at (x, y).
proc cells::cut {role x y s} {
    set h [expr {$s/2.0}]
    paint_um $role [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]
}

# ---- via stack -------------------------------------------------------------
# mcon on li at (x, y) (the caller's met1 covers it with 0.03/0.06).
proc cells::mcon_at {x y} { cut mcon $x $y [r ct] }
# via1 (Magic draws it with its enclosure: 0.26) and via2 (0.28).
proc cells::via1_at {x y} { cut via1 $x $y [r via1] }
proc cells::via2_at {x y} { cut via2 $x $y 0.28 }
# A full stack li -> met3 at one point (pads sized for the enclosures),
# for pins and for routes that change layer.
proc cells::via_stack {x y from to} {
    set order {li m1 m2 m3}
    set i [lsearch $order $from]; set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        switch -- [lindex $order $k] {
            li { mcon_at $x $y; rect_c m1 $x $y 0.26 0.32 }
            m1 { via1_at $x $y; rect_c m1 $x $y 0.26 0.32; rect_c m2 $x $y 0.32 0.26 }
            m2 { via2_at $x $y; rect_c m2 $x $y 0.37 0.28; rect_c m3 $x $y 0.33 0.33 }
        }
    }
}
# A rectangle of w x h centred at (x, y).
proc cells::rect_c {role x y w h} {
    paint_um $role [g [expr {$x-$w/2.0}]] [g [expr {$y-$h/2.0}]] [g [expr {$x+$w/2.0}]] [g [expr {$y+$h/2.0}]]
}
# A route: a wire of width w on one layer through Manhattan points
# {x1 y1 x2 y2 ...}; each segment runs ext (default w/2, so corners close)
# past its end points: enough to cover the cut of a via stack placed there.
proc cells::route {role w pts {ext {}}} {
    set h [expr {$w/2.0}]
    if {$ext eq ""} { set ext $h }
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} { error "cells::route: segment ($x1,$y1)-($x2,$y2) not Manhattan" }
        set ex [expr {$x1 == $x2 ? $h : $ext}]; set ey [expr {$y1 == $y2 ? $h : $ext}]
        paint_um $role [g [expr {min($x1,$x2)-$ex}]] [g [expr {min($y1,$y2)-$ey}]] \
                       [g [expr {max($x1,$x2)+$ex}]] [g [expr {max($y1,$y2)+$ey}]]
    }
}

# ---- devices -----------------------------------------------------------------
# Contact cuts that fit in a width w of diffusion (minimum pitch, 0.06 margin).
proc cells::ct_column {w} {
    set ct [r ct]; set sp [r ct_sp]
    set n [expr {int(floor(($w - 2*0.06 + $sp) / ($ct + $sp) + 1e-9))}]
    if {$n < 1} { error "cells: width $w too narrow for a contact" }
    return [list $n [g [expr {$n*$ct + ($n-1)*$sp}]]]
}
# x extent of a MOS of nf fingers: contact columns and gates alternating,
# a column at each end.
proc cells::ct_pitch {l} { g [expr {[r ct] + 2*[r ct_gate] + $l}] }
proc cells::mos_width {l {nf 1}} { g [expr {2*0.06 + [r ct] + $nf*[ct_pitch $l]}] }
# Height of a MOS beyond its diffusion on the gate-contact side.
proc cells::mos_gate_ext {} { g [expr {0.24 + [r ct] + 0.08}] }

# One MOS with vertical gates: diffusion from x0 (left edge), channel width
# w along y (per finger), gate length l along x, nf fingers in one
# diffusion (the schematic's m: each finger is a unit of the schematic's
# W, as the models are binned by W). kind n|p. yref is the diffusion edge
# on the row's source/drain side: dir down -> yref is the bottom edge, the
# source/drain terminals (an mcon on each contact column's li, 0.2 um below
# the diffusion: Magic does not stack mcon on a diffusion contact) face
# down and the gate contact sits above the diffusion; dir up mirrors it.
# left/right: nets of the first and second contact columns (they alternate
# finger by finger); gate: the gate net. Several fingers share one poly
# bar past their end caps with one contact in its middle. Records the
# terminals; returns a dict of the device's x columns.
proc cells::mos {kind x0 yref w l left gate right dir row {nf 1} {strap 0}} {
    set h [expr {[r ct]/2.0}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set p [ct_pitch $l]
    set xs [g [expr {$x0 + 0.06 + $h}]]
    set cols {}; set gates {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [g [expr {$xs + $k*$p}]] }
    for {set k 0} {$k < $nf} {incr k} { lappend gates [g [expr {$xs + $k*$p + $p/2.0}]] }
    set x1 [g [expr {[lindex $cols end] + $h + 0.06}]]
    set sg [expr {$dir eq "down" ? 1 : -1}]   ;# +y away from the S/D side
    set y0 $yref; set y1 [g [expr {$yref + $sg*$w}]]
    paint_um $diff $x0 $y0 $x1 $y1
    lassign [ct_column $w] n span
    set lo [expr {min($y0,$y1)}]
    set c1 [g [expr {$lo + floor(($w - $span)/2.0/0.005 + 1e-9)*0.005}]]
    set c2 [g [expr {$c1 + $span}]]
    set ty [g [expr {$y0 - $sg*0.2}]]
    set sddir [expr {$dir eq "down" ? "down" : "up"}]
    foreach x $cols k [lsearch -all $cols *] {
        paint_um ${diff}c [g [expr {$x-$h}]] $c1 [g [expr {$x+$h}]] $c2
        paint_um li [g [expr {$x-$h}]] [g [expr {min($c1-0.08, $ty-$h)}]] [g [expr {$x+$h}]] [g [expr {max($c2+0.08, $ty+$h)}]]
        mcon_at $x $ty
        sd_strap $x $c1 $n $ty
        term $sddir [expr {$k % 2 ? $right : $left}] $x $ty $row
    }
    # Gates: poly across the diffusion with end caps, on to the contact.
    # licon.9 + psdm.5a: a poly contact keeps 0.235 from p-diffusion.
    set pcy [g [expr {$y1 + $sg*(0.24 + $h)}]]
    set pe [r poly_endcap]
    foreach xg $gates {
        paint_um poly [g [expr {$xg-$l/2.0}]] [g [expr {$y0 - $sg*$pe}]] [g [expr {$xg+$l/2.0}]] $pcy
    }
    # The contact on the middle gate (for an even count the one right of
    # the middle); several fingers are joined by a poly bar past their end
    # caps, from the first gate to the last, over the contact's pad.
    set xc [lindex $gates [expr {$nf/2}]]
    if {$nf > 1} {
        set e [expr {$h + [r pc_enc_dir]}]
        paint_um poly [g [expr {[lindex $gates 0]-$l/2.0}]] [g [expr {$y1 + $sg*$pe}]] \
                      [g [expr {[lindex $gates end]+$l/2.0}]] [g [expr {$pcy + $sg*$e}]]
    }
    poly_contact $xc $pcy
    # Strapped (cells::gate_strap): a contact on every finger's end of the
    # bar, li and met1 along them from the first to the last.
    if {$strap && $nf > 1} {
        foreach xg $gates { if {$xg != $xc} { poly_contact $xg $pcy } }
        set xa [lindex $gates 0]; set xb [lindex $gates end]
        paint_um li [g [expr {$xa - $h - 0.08}]] [g [expr {$pcy - $h - 0.01}]] [g [expr {$xb + $h + 0.08}]] [g [expr {$pcy + $h + 0.01}]]
        variable stub_w
        route m1 $stub_w [list $xa $pcy $xb $pcy] [expr {$h + 0.06}]
    }
    term [expr {$dir eq "down" ? "up" : "down"}] $gate $xc $pcy $row
    # A long gate (one finger, W >= 5, L >= 0.6) is contacted at both ends
    # and strapped in met1 over its length between the source/drain straps:
    # its poly (48 ohm/sq) would otherwise put a kilo-ohm before the far end
    # of a 40 um gate.
    if {$nf == 1 && $w >= 5 && $l >= 0.6} {
        set pcy2 [g [expr {$y0 - $sg*(0.24 + $h)}]]
        paint_um poly [g [expr {$xc-$l/2.0}]] $pcy2 [g [expr {$xc+$l/2.0}]] [g [expr {$y0 - $sg*$pe}]]
        poly_contact $xc $pcy2
        variable stub_w
        route m1 $stub_w [list $xc $pcy2 $xc $pcy] [expr {$h + 0.06}]
    }
    return [dict create xs [lindex $cols 0] xg $xc xd [lindex $cols end] cols $cols x0 $x0 x1 $x1 y0 $y0 y1 $y1 pcy $pcy]
}
# A met1 strap over a source/drain column of n contacts from c1 (the li
# alone, 12.5 ohm/sq, would put a kilo-ohm in series with a 40 um
# device): an mcon in every other gap between two contacts (Magic does
# not stack mcon on licon; mcon.2 keeps them 0.19 apart), met1 from the
# terminal's mcon at ty over all of them.
proc cells::sd_strap {x c1 n ty} {
    if {$n < 2} return
    set ct [r ct]; set sp [r ct_sp]
    set ys {}
    for {set k 0} {$k < $n - 1} {incr k 2} {
        set y [g [expr {$c1 + $ct + $sp/2.0 + $k*($ct + $sp)}]]
        mcon_at $x $y
        lappend ys $y
    }
    set far [expr {abs([lindex $ys 0] - $ty) > abs([lindex $ys end] - $ty) ? [lindex $ys 0] : [lindex $ys end]}]
    route m1 [variable stub_w; set stub_w] [list $x $ty $x $far] [expr {$ct/2.0 + 0.06}]
}
# A poly contact: poly pad (0.05 / 0.08 enclosure), licon, li pad wide in x
# (li.5 one-direction enclosure, li minimum area), an mcon on top.
proc cells::poly_contact {x y} {
    set h [expr {[r ct]/2.0}]
    rect_c poly $x $y [expr {2*($h+[r pc_enc])}] [expr {2*($h+[r pc_enc_dir])}]
    cut pc $x $y [r ct]
    rect_c li $x $y [expr {2*($h+0.08)}] [expr {2*($h+0.01)}]
    mcon_at $x $y
}
# Record a terminal: it leaves row `row` toward `dir` (up/down) at x, from an
# mcon at y.
proc cells::term {dir net x y row} {
    variable terms
    lappend terms [dict create net $net x $x y $y row $row dir $dir]
}

# A well tap column 0.41 um wide (p-tap on the substrate, n-tap in a well)
# as tall as the tallest device of its group (hh), so that no diffusion is
# more than 15 um from a tap (LU.2, LU.3): contacts along it, li over them
# and an mcon past its S/D-side end, where its terminal leaves toward dir.
proc cells::tap_width {} { g [expr {[r ct] + 2*0.12}] }
proc cells::tap {kind x0 yref net dir row {hh 0}} {
    set w [tap_width]; set h [expr {[r ct]/2.0}]
    set sg [expr {$dir eq "down" ? 1 : -1}]
    set y1 [g [expr {$yref + $sg*max($w, $hh)}]]
    paint_um [expr {$kind eq "p" ? "ptap" : "ntap"}] $x0 $yref [g [expr {$x0+$w}]] $y1
    set xc [g [expr {$x0 + $w/2.0}]]
    set lo [expr {min($yref,$y1)}]; set hi [expr {max($yref,$y1)}]
    # Contacts along the column, 0.12 from its ends (licon.7).
    set n [expr {max(1, int(floor(($hi - $lo - 0.24 + [r ct_sp]) / ([r ct] + [r ct_sp]) + 1e-9)))}]
    set span [g [expr {$n*[r ct] + ($n-1)*[r ct_sp]}]]
    set c1 [g [expr {$lo + floor(($hi - $lo - $span)/2.0/0.005 + 1e-9)*0.005}]]
    set c2 [g [expr {$c1 + $span}]]
    paint_um [expr {$kind eq "p" ? "ptapc" : "ntapc"}] [g [expr {$xc-$h}]] $c1 [g [expr {$xc+$h}]] $c2
    # li over the contacts to an mcon 0.2 um past the tap's S/D-side edge.
    set ty [g [expr {$yref - $sg*0.2}]]
    paint_um li [g [expr {$xc-$h}]] [g [expr {min($c1-0.08, $ty-$h)}]] [g [expr {$xc+$h}]] [g [expr {max($c2+0.08, $ty+$h)}]]
    mcon_at $xc $ty
    term $dir $net $xc $ty $row
    return $xc
}

# res_xhigh_po of width w and schematic length l (Magic extracts l as the
# body plus 0.16): heads of xpolycontact 2.16 um long (licon.1c + li.5), an
# mcon in each terminal head near its outer end. A long resistor is folded
# into nseg equal segments side by side (one row pitch apart), joined head
# to head by li, alternately at the top and the bottom; netgen adds the
# lengths of the segments back (series merge: the joints are not labelled).
# The first segment's bottom terminal faces down; the last one's free head
# down (even nseg) or up (odd nseg).
proc cells::res_height {l {nseg 1}} { g [expr {2*2.16 + $l/double($nseg) - 0.16}] }
proc cells::res_width {w nseg} { g [expr {$nseg*$w + ($nseg-1)*[item_gap r]}] }
proc cells::res {x0 y0 w l bot top row {nseg 1}} {
    set hd 2.16
    set ls [g [expr {$l/double($nseg)}]]
    set yb [g [expr {$y0 + $hd}]]; set yt [g [expr {$yb + $ls - 0.16}]]; set y1 [g [expr {$yt + $hd}]]
    set e [expr {[r ct]/2.0 + 0.12}]
    set pitch [g [expr {$w + [item_gap r]}]]
    for {set k 0} {$k < $nseg} {incr k} {
        set xa [g [expr {$x0 + $k*$pitch}]]; set xb [g [expr {$xa + $w}]]
        paint_um xpc $xa $y0 $xb $yb
        paint_um xres $xa $yb $xb $yt
        paint_um xpc $xa $yt $xb $y1
        if {$k < $nseg - 1} {
            # li joint to the next segment: top after even k, bottom after odd.
            set jy [expr {$k % 2 == 0 ? $y1 - 0.5 : $y0}]
            paint_um li $xa [g $jy] [g [expr {$xb + $pitch}]] [g [expr {$jy + 0.5}]]
        }
    }
    set xc [g [expr {$x0 + $w/2.0}]]
    set xl [g [expr {$x0 + ($nseg-1)*$pitch + $w/2.0}]]
    mcon_at $xc [g [expr {$y0 + $e}]]
    term down $bot $xc [g [expr {$y0 + $e}]] $row
    if {$nseg % 2} {
        mcon_at $xl [g [expr {$y1 - $e}]]
        term up $top $xl [g [expr {$y1 - $e}]] $row
    } else {
        mcon_at $xl [g [expr {$y0 + $e}]]
        term down $top $xl [g [expr {$y0 + $e}]] $row
    }
    return [list $x0 $y0 [g [expr {$x0 + [res_width $w $nseg]}]] $y1]
}
# A dummy: plain poly of the same outline as its neighbour resistor, so the
# outer resistors of a group see the same edges as the inner ones; tied to
# `net` (vss) by a poly contact at its bottom end.
proc cells::dummy_res {x0 y0 w l net row} {
    set y1 [g [expr {$y0 + [res_height $l]}]]
    paint_um poly $x0 $y0 [g [expr {$x0+$w}]] $y1
    set xc [g [expr {$x0 + $w/2.0}]]
    set yc [g [expr {$y0 + 0.25}]]
    poly_contact $xc $yc
    term down $net $xc $yc $row
}

# ---- rows and groups ----------------------------------------------------------
# Width of one row item: {mos name kind w l left gate right ?nf?}, {tap},
# {res name w l bot top ?nseg?}, {dummy w l}, {gap w} (an empty column that
# keeps an n row and the p row above it aligned device over device, so the
# gate stubs facing each other in their channel carry the same net).
proc cells::item_width {it} {
    switch -- [lindex $it 0] {
        mos   { mos_width [lindex $it 4] [expr {[llength $it] > 8 ? [lindex $it 8] : 1}] }
        tap   { tap_width }
        res   { res_width [lindex $it 2] [expr {[llength $it] > 6 ? [lindex $it 6] : 1}] }
        dummy { lindex $it 1 }
        gap   { lindex $it 1 }
    }
}
# Gap between items of a row: diffusion spacing with room for the met1
# stubs (MOS rows); resistor rows keep one pitch for resistors and dummies
# alike (poly.9 to the dummies' poly).
# (rpm.1a + rpm.3 + rpm.7: the implant around a 0.35 um resistor is 1.27
# wide, and unrelated poly keeps 0.2 from it: 0.66 um from the resistor.)
proc cells::item_gap {kind} { expr {$kind eq "r" ? 0.7 : 0.35} }
proc cells::group_width {kind items} {
    set w 0.0
    foreach it $items { set w [expr {$w + [item_width $it]}] }
    g [expr {$w + ([llength $items]-1) * [item_gap $kind]}]
}
# Extent of a row beyond its reference edge (the tallest device plus its
# gate contact), for the row heights.
proc cells::item_height {kind it} {
    switch -- [lindex $it 0] {
        mos   { g [expr {[lindex $it 3] + [mos_gate_ext]}] }
        tap   { tap_width }
        res   { res_height [lindex $it 3] [expr {[llength $it] > 6 ? [lindex $it 6] : 1}] }
        dummy { res_height [lindex $it 2] }
        gap   { return 0.0 }
    }
}
proc cells::row_height {kind groups} {
    set hmax 0.0
    foreach {cx items} $groups {
        foreach it $items { set hmax [expr {max($hmax, [item_height $kind $it])}] }
    }
    g [expr {$hmax + 0.45 + 0.2}]
}
# Draw a row. kind n|p|r; dir: side the S/D terminals face (n rows: down, p
# rows: up; resistor rows: down, their bottom edge is the reference); yb/yt
# the row's extent; groups {cx items ...}, each group centred on its axis
# cx. Records the devices' geometry in cells::devs; returns the x extent of
# what it drew (for the well).
proc cells::row_draw {kind dir yb yt groups row} {
    set gap [item_gap $kind]
    set ext {}
    set yref [expr {$dir eq "down" ? [g [expr {$yb + 0.45}]] : [g [expr {$yt - 0.45}]]}]
    foreach {cx items} $groups {
        set x [g [expr {$cx - [group_width $kind $items]/2.0}]]
        set wmax 0.0
        foreach it $items { if {[lindex $it 0] eq "mos"} { set wmax [expr {max($wmax, [lindex $it 3])}] } }
        foreach it $items {
            set w [item_width $it]
            switch -- [lindex $it 0] {
                mos {
                    lassign $it - name k wd l left gate right nf
                    if {$nf eq ""} { set nf 1 }
                    variable gate_strap
                    set d [mos $k $x $yref $wd $l $left $gate $right $dir $row $nf [expr {$name in $gate_strap}]]
                    variable devs; dict set devs $name $d
                }
                tap { tap [expr {$kind eq "n" ? "p" : "n"}] $x $yref [expr {$kind eq "n" ? "vss" : "vdd"}] $dir $row $wmax }
                res {
                    lassign $it - name wd l bot top nseg
                    if {$nseg eq ""} { set nseg 1 }
                    variable devs; dict set devs $name [res $x $yref $wd $l $bot $top $row $nseg]
                }
                dummy { dummy_res $x $yref [lindex $it 1] [lindex $it 2] vss $row }
                gap {}
            }
            lappend ext $x [g [expr {$x + $w}]]
            set x [g [expr {$x + $w + $gap}]]
        }
    }
    return [list [tcl::mathfunc::min {*}$ext] [tcl::mathfunc::max {*}$ext]]
}

# ---- channel routing -------------------------------------------------------------
# Channel c lies between row c-1 (below) and row c (above). A terminal of
# row r going down lands in channel r, going up in channel r+1.
proc cells::term_channel {t} {
    expr {[dict get $t dir] eq "down" ? [dict get $t row] : [dict get $t row] + 1}
}

# Risers: every net with tracks in two or more channels gets one met3
# riser from its lowest to its highest channel, as close to the middle of
# its terminals as the risers already placed allow (two risers may share x
# only where their channel ranges do not overlap). Differential pairs
# (`pairs`: a list of {a b ?clearance?}) are placed first; then the wide
# (power) nets (`wide`: net -> width in riser pitches), then the rest,
# longest first.
# Returns dict net -> {x w c1 c2}.
proc cells::place_risers {wide pairs {extra {}}} {
    variable terms; variable riser_w; variable riser_gap; variable riser_clear
    set chans [dict create]; set xs [dict create]
    foreach t $terms {
        dict lappend chans [dict get $t net] [term_channel $t]
        dict lappend xs [dict get $t net] [dict get $t x]
    }
    set need [dict create]
    dict for {net cl} $chans {
        set cl [lsort -integer -unique $cl]
        if {[llength $cl] < 2} continue
        set xl [dict get $xs $net]
        set xm [expr {([tcl::mathfunc::min {*}$xl] + [tcl::mathfunc::max {*}$xl]) / 2.0}]
        set n [expr {[dict exists $wide $net] ? [dict get $wide $net] : 1}]
        set w [g [expr {$n * ($riser_w + $riser_gap) - $riser_gap}]]
        dict set need $net [list $xm $w [lindex $cl 0] [lindex $cl end]]
    }
    variable placed_risers {}
    set out [dict create]
    foreach pr $pairs {
        lassign $pr a b clear
        if {$clear eq ""} { set clear $riser_clear }
        if {![dict exists $need $a] || ![dict exists $need $b]} continue
        lassign [dict get $need $a] - wa a1 a2
        lassign [dict get $need $b] - wb b1 b2
        lassign [place_pair $a $b [expr {max($wa, $wb)}] [expr {min($a1, $b1)}] [expr {max($a2, $b2)}] $clear] xa xb
        dict set out $a [list $xa [expr {max($wa, $wb)}] $a1 $a2]
        dict set out $b [list $xb [expr {max($wa, $wb)}] $b1 $b2]
    }
    # Extra risers of the power nets (`extra`: net -> list of x), as
    # net@1, net@2 ...: near each group, so that no supply current runs far
    # along a 0.28 um track.
    dict for {net xl} $extra {
        if {![dict exists $need $net]} continue
        lassign [dict get $need $net] - w c1 c2
        set k 0
        foreach x $xl { dict set out $net@[incr k] [riser_near $x $c1 $c2 $w $net] }
    }
    # The nets named first (cells::riser_first), each at its wanted x.
    variable riser_first
    foreach it $riser_first {
        lassign $it net x
        if {![dict exists $need $net] || [dict exists $out $net]} continue
        lassign [dict get $need $net] xm w c1 c2
        if {$x eq ""} { set x [best_riser_x $net $xm] }
        dict set out $net [riser_near $x $c1 $c2 $w $net]
    }
    # Wide nets, then the rest (widest channel range first).
    set order {}
    dict for {net nd} $need {
        if {[dict exists $out $net]} continue
        lassign $nd xm w c1 c2
        lappend order [list $net [expr {[dict exists $wide $net] ? 1000 : 0} + $c2 - $c1]]
    }
    foreach o [lsort -integer -decreasing -index 1 $order] {
        set net [lindex $o 0]
        lassign [dict get $need $net] xm w c1 c2
        # A signal net's riser where its tracks are shortest (their summed
        # length is least at an end of one of them), not at the middle of
        # its terminals: a net with most terminals in one channel and a few
        # far off in others (a driver's outputs beside its inputs, the
        # loads far away) would otherwise run a track in each of the few
        # all the way to the middle.
        if {![dict exists $wide $net]} { set xm [best_riser_x $net $xm] }
        dict set out $net [riser_near $xm $c1 $c2 $w $net]
    }
    return $out
}
# A differential pair's two risers (width w over channels c1..c2, keeping
# `clear` from other nets' risers): as close as the free places allow to
# where both nets get the same track length (the sum over their channels
# of the track spans, each stretched to reach its riser), then the
# shortest. Returns {xa xb}.
proc cells::place_pair {a b w c1 c2 clear} {
    variable riser_gap; variable riser_axis
    set sa [stub_spans $a]; set sb [stub_spans $b]
    foreach more {8 20 50} {
        set lo [expr {floor(min([span_lo $sa], [span_lo $sb])) - $more}]
        set hi [expr {ceil(max([span_hi $sa], [span_hi $sb])) + $more}]
        set step [expr {$more > 8 ? 0.5 : 0.2}]
        set cands {}
        for {set x $lo} {$x <= $hi} {set x [expr {$x + $step}]} { lappend cands [g $x] }
        set la [lmap x $cands { track_length $sa $x }]
        set lb [lmap x $cands { track_length $sb $x }]
        set combos {}
        foreach xa $cands ya $la {
            foreach xb $cands yb $lb {
                if {abs($xa - $xb) < $w + $riser_gap} continue
                set cost [expr {abs($ya - $yb) + 0.1*($ya + $yb)}]
                if {[dict exists $riser_axis $a]} {
                    set cost [expr {$cost + 10.0*abs($xa + $xb - 2.0*[dict get $riser_axis $a])}]
                }
                lappend combos [list $cost $xa $xb]
            }
        }
        foreach cb [lsort -real -index 0 $combos] {
            lassign $cb - xa xb
            if {[riser_free $xa $w $c1 $c2 $clear $a] && [riser_free $xb $w $c1 $c2 $clear $b]} {
                riser_take $xa $w $c1 $c2 $clear $a; riser_take $xb $w $c1 $c2 $clear $b
                return [list $xa $xb]
            }
        }
    }
    error "cells: no place for the risers of $a and $b"
}
# A net's stub x extent in each channel it has terminals in: channel ->
# {min max}; the track length with its riser at x; the extremes.
proc cells::stub_spans {net} {
    variable terms
    set sp [dict create]
    foreach t $terms {
        if {[dict get $t net] ne $net} continue
        set c [term_channel $t]; set x [dict get $t x]
        if {[dict exists $sp $c]} {
            lassign [dict get $sp $c] a b
            dict set sp $c [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set sp $c [list $x $x] }
    }
    return $sp
}
proc cells::track_length {spans x} {
    set l 0.0
    dict for {c ab} $spans {
        lassign $ab a b
        set l [expr {$l + max($b,$x) - min($a,$x)}]
    }
    return $l
}
# The x of least summed track length for a net's riser (the ends of its
# channel spans are the candidates), the one nearest xm among equals.
proc cells::best_riser_x {net xm} {
    set sp [stub_spans $net]
    set best {}
    dict for {c ab} $sp {
        foreach x $ab {
            set cost [list [g [track_length $sp $x]] [expr {abs($x - $xm)}]]
            if {$best eq "" || [lindex $cost 0] < [lindex $best 0]
                || ([lindex $cost 0] == [lindex $best 0] && [lindex $cost 1] < [lindex $best 1])} {
                set best [list {*}$cost $x]
            }
        }
    }
    return [lindex $best 2]
}
proc cells::span_lo {spans} { tcl::mathfunc::min {*}[lmap {c ab} $spans {lindex $ab 0}] }
proc cells::span_hi {spans} { tcl::mathfunc::max {*}[lmap {c ab} $spans {lindex $ab 1}] }
# Is x free for a riser of width w over channels c1..c2?
# clear: the gap this riser wants (the larger of the two risers' wants
# applies).
proc cells::riser_free {x w c1 c2 {clear {}} {net {}}} {
    variable placed_risers; variable riser_gap; variable noisy_clear
    if {$clear eq ""} { set clear $riser_gap }
    foreach u $placed_risers {
        lassign $u ux uw uc1 uc2 ucl unet
        if {$c2 < $uc1 || $c1 > $uc2} continue
        set cl [expr {max($clear, $ucl)}]
        if {[clash $net $unet]} { set cl [expr {max($cl, $noisy_clear)}] }
        if {abs($x - $ux) < ($w + $uw)/2.0 + $cl - 1e-6} { return 0 }
    }
    # A clock riser does not run over a quiet net's device in the rows it
    # crosses (channel c lies between rows c-1 and c): 1 um clear of each
    # of its contact columns and gates, whose straps run the device's
    # height under the riser.
    variable noisy; variable quiet; variable terms
    if {[lindex [split $net @] 0] in $noisy} {
        foreach t $terms {
            if {[dict get $t net] ni $quiet} continue
            set r [dict get $t row]
            if {$r < $c1 || $r >= $c2} continue
            if {abs($x - [dict get $t x]) < $w/2.0 + 1.0} { return 0 }
        }
    }
    variable stub_clear
    if {[dict size $stub_clear] && [lindex [split $net @] 0] in $quiet} {
        foreach t $terms {
            set tn [dict get $t net]
            if {![dict exists $stub_clear $tn]} continue
            set r [dict get $t row]
            if {$r < $c1 || $r >= $c2} continue
            if {abs($x - [dict get $t x]) < $w/2.0 + [dict get $stub_clear $tn]} { return 0 }
        }
    }
    return 1
}
proc cells::riser_take {x w c1 c2 {clear {}} {net {}}} {
    variable placed_risers; variable riser_gap
    if {$clear eq ""} { set clear $riser_gap }
    lappend placed_risers [list $x $w $c1 $c2 $clear $net]
}
# Do two nets (track keys or riser keys) form a clock / quiet pair?
proc cells::clash {a b} {
    variable noisy; variable quiet
    set a [lindex [split [lindex [split $a |] 0] @] 0]
    set b [lindex [split [lindex [split $b |] 0] @] 0]
    expr {($a in $noisy && $b in $quiet) || ($a in $quiet && $b in $noisy)}
}

# Track assignment in one channel: nets with their x extent (stubs and
# riser), facing stubs closer than a stub pitch order their nets (the one
# from below must sit lower); left-edge packing under those constraints.
# Returns dict net -> track index (0 = lowest) and the track count, or
# {CYCLE nets} when the constraints form a cycle (cells::channel_tracks then
# splits those nets).
proc cells::assign_tracks {stubs risers ch} {
    variable stub_w
    set span [dict create]
    foreach s $stubs {
        set net [dict get $s net]; set x [dict get $s x]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set span $net [list $x $x] }
    }
    # A track reaches every riser of its net (net, or net@k for a power
    # net's extra risers).
    dict for {key rs} $risers {
        set real [lindex [split $key @] 0]
        lassign $rs rx rw
        foreach net [list $real $real|below $real|above] {
            if {![dict exists $span $net]} continue
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$rx-$rw/2.0)}] [expr {max($b,$rx+$rw/2.0)}]]
        }
    }
    variable union
    foreach pr $union {
        lassign $pr pa pb
        foreach sfx {{} |below |above} {
            if {![dict exists $span $pa$sfx] || ![dict exists $span $pb$sfx]} continue
            lassign [dict get $span $pa$sfx] a1 b1
            lassign [dict get $span $pb$sfx] a2 b2
            set u [list [expr {min($a1,$a2)}] [expr {max($b1,$b2)}]]
            dict set span $pa$sfx $u; dict set span $pb$sfx $u
        }
    }
    variable track_extend
    dict for {key um} $track_extend {
        lassign $key net c
        if {$c != $ch || ![dict exists $span $net]} continue
        lassign [dict get $span $net] a b
        if {$um > 0} { set b [expr {$b + $um}] } else { set a [expr {$a + $um}] }
        dict set span $net [list $a $b]
    }
    # Vertical constraints: below-stub net must be under above-stub net.
    set below [dict create]     ;# net -> nets that must be lower
    dict for {net sp} $span { dict set below $net {} }
    set lim [expr {$stub_w + 0.14 + 0.001}]
    foreach a $stubs {
        if {[dict get $a side] ne "below"} continue
        foreach b $stubs {
            if {[dict get $b side] ne "above"} continue
            if {[dict get $a net] eq [dict get $b net]} continue
            if {abs([dict get $a x] - [dict get $b x]) < $lim} {
                dict lappend below [dict get $b net] [dict get $a net]
            }
        }
    }
    # Nets a caller wants above others in this channel (track_above).
    variable track_above
    dict for {key lower} $track_above {
        lassign $key net c
        if {$c != $ch || ![dict exists $below $net]} continue
        foreach m $lower {
            if {[dict exists $span $m]} { dict lappend below $net $m }
        }
    }
    set placed [dict create]
    variable noisy_tracks
    set bytrack [dict create]   ;# track -> list of {a b net} placed on it
    set track 0
    set left [dict keys $span]
    while {[llength $left]} {
        # Nets whose lower-bound nets are all placed on earlier tracks.
        set ready {}
        foreach net $left {
            set ok 1
            foreach m [dict get $below $net] {
                if {![dict exists $placed $m] || [dict get $placed $m] >= $track} { set ok 0; break }
            }
            if {$ok} { lappend ready [list $net {*}[dict get $span $net]] }
        }
        if {![llength $ready]} { return [list CYCLE $left] }
        # Left-edge packing, except that a differential net whose partner
        # went on the track below goes first, and a net's partner goes on
        # the same track when it fits: the two see the same neighbours.
        set ready [lsort -real -index 1 $ready]
        set first [lmap r $ready {expr {[dict exists $placed [partner [lindex $r 0]]] ? $r : [continue]}}]
        set busy {}
        set readyd [dict create]
        foreach r $ready { dict set readyd [lindex $r 0] [lrange $r 1 2] }
        foreach r [concat $first $ready] {
            set net [lindex $r 0]
            if {[dict exists $placed $net] || ![track_fits $busy {*}[dict get $readyd $net]]} continue
            if {![track_quiet $bytrack $track $net {*}[dict get $readyd $net]]} continue
            # A pair whose two spans fit on one track goes on one track
            # together (mirror images see the same neighbours), or waits.
            set p [partner $net]
            if {[dict exists $readyd $p] && ![dict exists $placed $p]
                && [track_fits [list [dict get $readyd $net]] {*}[dict get $readyd $p]]
                && !([track_fits $busy {*}[dict get $readyd $p]]
                     && [track_quiet $bytrack $track $p {*}[dict get $readyd $p]])} continue
            dict set placed $net $track
            lappend busy [dict get $readyd $net]
            dict lappend bytrack $track [list {*}[dict get $readyd $net] $net]
            set p [partner $net]
            if {[dict exists $readyd $p] && ![dict exists $placed $p] && [track_fits $busy {*}[dict get $readyd $p]]
                && [track_quiet $bytrack $track $p {*}[dict get $readyd $p]]} {
                dict set placed $p $track
                lappend busy [dict get $readyd $p]
                dict lappend bytrack $track [list {*}[dict get $readyd $p] $p]
            }
        }
        set left [lmap n $left {expr {[dict exists $placed $n] ? [continue] : $n}}]
        incr track
    }
    return [list $placed $track $span]
}
# May net (span a..b) go on track k: no clock / quiet clash with a net on
# the noisy_tracks tracks below it whose span overlaps (1 um to spare)?
# (Tracks fill bottom up, so the tracks above are still empty.)
proc cells::track_quiet {bytrack k net a b} {
    variable noisy_tracks
    for {set j [expr {$k - $noisy_tracks}]} {$j < $k} {incr j} {
        if {![dict exists $bytrack $j]} continue
        foreach u [dict get $bytrack $j] {
            lassign $u ua ub unet
            if {$b + 1.0 < $ua || $a - 1.0 > $ub} continue
            if {[clash $net $unet] || [apart $net $unet]} { return 0 }
        }
    }
    return 1
}
proc cells::apart {a b} {
    variable alone
    set a [lindex [split $a |] 0]; set b [lindex [split $b |] 0]
    if {$a eq $b} { return 0 }
    expr {$a in $alone || $b in $alone}
}
# Does an interval a..b fit on a track beside the intervals taken (each
# padded by 0.3 um, tracks of different nets 0.2 um apart)?
proc cells::track_fits {busy a b} {
    foreach u $busy {
        lassign $u ua ub
        if {!($b + 0.3 + 0.2 <= $ua - 0.3 || $a - 0.3 >= $ub + 0.3 + 0.2)} { return 0 }
    }
    return 1
}
# The partner of a differential net (or of its split part), or "".
proc cells::partner {key} {
    variable partners
    lassign [split $key |] net part
    if {![dict exists $partners $net]} { return "" }
    set p [dict get $partners $net]
    expr {$part eq "" ? $p : "$p|$part"}
}

# ---- the whole stack ---------------------------------------------------------------
# rows: list of {kind dir groups}, bottom to top (kind n|p|r; dir: side the
# S/D terminals face; groups {cx items ...}); wide: net -> riser width in
# pitches; pairs: differential nets {{a b ?clearance?} ...}; extra: power
# net -> x of its extra risers. Draws the rows, the channels
# (stubs, tracks, vias), the risers, the n-wells and the guard ring; returns
# a dict: tracks (net -> list of {y x1 x2 channel}), risers, stubs (list of
# {net x1 y1 x2 y2 row dir}), devs (name -> drawn columns), ring, wells.
proc cells::build {rows wide {pairs {}} {extra {}}} {
    variable terms
    variable devs [dict create]
    set heights [lmap rw $rows { row_height [lindex $rw 0] [lindex $rw 2] }]
    # x first: the terminals (a dry run), the risers, the tracks.
    set ringx [dry_run $rows $heights]
    set dry $terms
    set risers [place_risers $wide $pairs $extra]
    variable split [dict create]
    variable partners [dict create]
    foreach pr $pairs { lassign $pr a b; dict set partners $a $b; dict set partners $b $a }
    set chinfo {}
    for {set c 0} {$c <= [llength $rows]} {incr c} { lappend chinfo [channel_tracks $dry risers $c] }
    # Then y: channel, row, channel, ... from y = 0; the ring around all.
    lassign [stack $chinfo $heights] chy rowy ytop
    set ring [ring {*}[ring_box $rows $chinfo $risers $ytop]]
    # Then draw: ring terminals, rows, tracks, stubs, risers, wells.
    set terms {}
    ring_terminals $ring $ringx
    set rowext {}
    foreach rw $rows yy $rowy i [lsearch -all $rows *] {
        lassign $rw kind dir groups
        lappend rowext [row_draw $kind $dir {*}$yy $groups $i]
    }
    set tracks [draw_tracks $chinfo $chy]
    set stubs [draw_stubs $tracks]
    draw_risers $risers $tracks
    set wells [draw_wells $rows $rowy $rowext]
    return [dict create tracks $tracks risers $risers chy $chy rowy $rowy rowext $rowext \
                stubs $stubs wells $wells devs $devs ring $ring]
}

# Draw every row once at y = 0 to record its terminals' x (the channels are
# sized from them before anything is placed in y), then erase it. The ring
# joins vss from below channel 0 under every vss terminal of row 0 that
# faces down (the same net: the two stubs meet on its track); returns those
# x. The terminals are left in cells::terms.
proc cells::dry_run {rows heights} {
    variable terms
    set terms {}
    foreach rw $rows h $heights i [lsearch -all $rows *] {
        lassign $rw kind dir groups
        row_draw $kind $dir 0 $h $groups $i
    }
    select top cell
    erase
    select clear
    set ringx {}
    foreach tt $terms {
        if {[dict get $tt row] == 0 && [dict get $tt dir] eq "down" && [dict get $tt net] eq "vss"} {
            lappend ringx [dict get $tt x]
            term up vss [dict get $tt x] 0 -1
        }
    }
    return $ringx
}

# The stubs landing in channel c (from below: terminals leaving row c-1
# upward; from above: row c downward) and their track assignment. A cycle
# of vertical constraints (net A must be under B on one column and over it
# on another) is broken by giving each net of the cycle that has stubs on
# both sides two tracks here, one for the stubs from below, one for those
# from above; the net's riser joins them (a riser over just this channel is
# added for a net that had none).
proc cells::channel_tracks {dry risersvar c} {
    upvar $risersvar risers
    variable split
    while 1 {
        set stubs {}
        foreach t $dry {
            if {[term_channel $t] != $c} continue
            lappend stubs [dict create net [term_key $t] x [dict get $t x] \
                side [expr {[dict get $t dir] eq "up" ? "below" : "above"}]]
        }
        set res [assign_tracks $stubs $risers $c]
        if {[lindex $res 0] ne "CYCLE"} { return $res }
        set n0 [dict size $split]
        foreach net [lindex $res 1] {
            set sides [lsort -unique [lmap s $stubs {expr {[dict get $s net] eq $net ? [dict get $s side] : [continue]}}]]
            if {[llength $sides] < 2} continue
            dict set split $c,$net 1
            if {![dict exists $risers $net]} {
                set xs [lmap s $stubs {expr {[dict get $s net] eq $net ? [dict get $s x] : [continue]}}]
                set xm [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
                dict set risers $net [riser_near $xm $c $c {} $net]
            }
        }
        if {[dict size $split] == $n0} { error "cells: channel $c: constraint cycle not broken among [lindex $res 1]" }
    }
}
# A terminal's track key: its net, or net|below / net|above where the net
# was split in that channel.
proc cells::term_key {t} {
    variable split
    set c [term_channel $t]; set net [dict get $t net]
    if {![dict exists $split $c,$net]} { return $net }
    return "$net|[expr {[dict get $t dir] eq "up" ? "below" : "above"}]"
}
# A riser (default: the minimum width) over channels c1..c2 at the free x
# nearest xm; returns {x w c1 c2}.
proc cells::riser_near {xm c1 c2 {w {}} {net {}}} {
    variable riser_w
    if {$w eq ""} { set w $riser_w }
    for {set k 0} {$k < 8000} {incr k} {
        set x [g [expr {$xm + ($k % 2 ? -1 : 1) * (($k+1)/2) * 0.05}]]
        if {[riser_free $x $w $c1 $c2 {} $net]} break
    }
    riser_take $x $w $c1 $c2 {} $net
    list $x $w $c1 $c2
}

# y of every channel and row, bottom up: a channel is as tall as its tracks
# need (0.4 margins), at least 1.4 um (n-well and resistor spacings across
# it). Returns {channel-extents row-extents top}.
proc cells::stack {chinfo heights} {
    variable track_pitch
    set y 0.0
    set chy {}; set rowy {}
    foreach ci $chinfo h [concat $heights {{}}] {
        set ntr [lindex $ci 1]
        set hc [g [expr {max(1.4, 0.8 + max(0,$ntr-1)*$track_pitch)}]]
        lappend chy [list $y [g [expr {$y + $hc}]]]
        set y [g [expr {$y + $hc}]]
        if {$h ne ""} {
            lappend rowy [list $y [g [expr {$y + $h}]]]
            set y [g [expr {$y + $h}]]
        }
    }
    list $chy $rowy $y
}

# Inner box of the guard ring: the groups, tracks and risers with 0.8 um
# on the sides, 0.2 um below channel 0 and above the top channel.
proc cells::ring_box {rows chinfo risers ytop} {
    set xs {}
    foreach rw $rows {
        lassign $rw kind dir groups
        foreach {cx items} $groups {
            set w [group_width $kind $items]
            lappend xs [expr {$cx - $w/2.0}] [expr {$cx + $w/2.0}]
        }
    }
    foreach ci $chinfo {
        dict for {net sp} [lindex $ci 2] { lappend xs [expr {[lindex $sp 0] - 0.3}] [expr {[lindex $sp 1] + 0.3}] }
    }
    dict for {net rs} $risers {
        lassign $rs x w
        lappend xs [expr {$x - $w/2.0}] [expr {$x + $w/2.0}]
    }
    list [g [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]] -0.2 [g [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]] [g [expr {$ytop + 0.2}]]
}

# The ring's vss terminals: an li spur from the ring's bottom li up past its
# inner edge, the mcon on the spur (Magic does not stack it on the tap
# contacts).
proc cells::ring_terminals {ring xs} {
    set h [expr {[r ct]/2.0}]
    set ym [g [expr {[lindex [dict get $ring inner] 1] + 0.2}]]
    foreach x $xs {
        paint_um li [g [expr {$x-$h}]] [dict get $ring li_y] [g [expr {$x+$h}]] [g [expr {$ym+$h}]]
        mcon_at $x $ym
        term up vss $x $ym -1
    }
}

# met2 tracks: one per net and channel, over the net's stubs and riser
# with 0.3 um to spare (the vias' one-direction enclosure). Returns
# net -> list of {y x1 x2 channel}.
proc cells::draw_tracks {chinfo chy} {
    variable track_pitch; variable track_h
    set tracks [dict create]
    foreach ci $chinfo cy $chy c [lsearch -all $chinfo *] {
        lassign $ci placed ntr span
        dict for {key k} $placed {
            set ty [g [expr {[lindex $cy 0] + 0.4 + $k*$track_pitch}]]
            lassign [dict get $span $key] a b
            set x1 [g [expr {$a - 0.3}]]; set x2 [g [expr {$b + 0.3}]]
            route m2 $track_h [list $x1 $ty $x2 $ty] 0
            dict lappend tracks [lindex [split $key |] 0] [list $ty $x1 $x2 $c $key]
        }
    }
    return $tracks
}
proc cells::track_y {tracks key c} {
    foreach tr [dict get $tracks [lindex [split $key |] 0]] {
        if {[lindex $tr 3] == $c && [lindex $tr 4] eq $key} { return [lindex $tr 0] }
    }
    error "cells: $key has no track in channel $c"
}

# met1 stubs from each terminal's mcon to its net's track, a via1 there.
# Stubs of one net closer than a stub pitch on one track are bridged over
# the track (no met1 notch under met1.2). Returns the stub boxes.
proc cells::draw_stubs {tracks} {
    variable terms; variable stub_w
    set recs {}
    set byct [dict create]
    set vias [dict create]
    foreach t $terms {
        set c [term_channel $t]; set net [term_key $t]
        set ty [track_y $tracks $net $c]
        set x [dict get $t x]; set ym [dict get $t y]
        route m1 $stub_w [list $x $ym $x $ty] 0.16
        # One via1 per cluster of the net's stubs on this track: a second
        # one closer than the via pitch (via.2) is left out; the bridge
        # below joins the stubs.
        set near 0
        foreach vx [expr {[dict exists $vias $c,$net] ? [dict get $vias $c,$net] : {}}] {
            if {abs($vx - $x) < [r via1] + 0.06 - 1e-6} { set near 1 }
        }
        if {!$near} {
            via_stack $x $ty m1 m2
            dict lappend vias $c,$net $x
        }
        set hw [expr {$stub_w/2.0}]
        lappend recs [list [dict get $t net] [g [expr {$x-$hw}]] [g [expr {min($ym,$ty)-0.16}]] \
                          [g [expr {$x+$hw}]] [g [expr {max($ym,$ty)+0.16}]] [dict get $t row] [dict get $t dir]]
        dict lappend byct $c,$net $x
    }
    dict for {k xl} $byct {
        lassign [split $k ,] c net
        set ty [track_y $tracks $net $c]
        set xl [lsort -real -unique $xl]
        foreach a [lrange $xl 0 end-1] b [lrange $xl 1 end] {
            if {$b - $a < $stub_w + 0.14 + 0.001} {
                paint_um m1 [g [expr {$a-$stub_w/2.0}]] [g [expr {$ty-0.16}]] [g [expr {$b+$stub_w/2.0}]] [g [expr {$ty+0.16}]]
            }
        }
    }
    return $recs
}

# met3 risers from a net's lowest track to its highest, a via2 stack on
# each track (one per 0.6 um across a wide riser).
proc cells::draw_risers {risers tracks} {
    dict for {key rs} $risers {
        lassign $rs x w
        set ys [lmap tr [dict get $tracks [lindex [split $key @] 0]] {lindex $tr 0}]
        route m3 $w [list $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]] 0.165
        set nv [expr {max(1, int(floor(($w - 0.33) / 0.6)) + 1)}]
        foreach ty $ys {
            for {set v 0} {$v < $nv} {incr v} { via_stack [g [expr {$x - ($nv-1)*0.3 + $v*0.6}]] $ty m2 m3 }
        }
    }
}

# One n-well over each p row: its devices and taps with the 0.18 um
# enclosure (the gate contacts of the tallest devices may stay outside).
proc cells::draw_wells {rows rowy rowext} {
    set wells {}
    foreach rw $rows yy $rowy ext $rowext {
        lassign $rw kind dir groups
        if {$kind ne "p"} continue
        lassign $yy yb yt
        lassign $ext xa xb
        set hmax [tap_width]
        foreach {cx items} $groups {
            foreach it $items { if {[lindex $it 0] eq "mos"} { set hmax [expr {max($hmax, [lindex $it 3])}] } }
        }
        set e [r nwell_enc]
        if {$dir eq "up"} {
            set yref [g [expr {$yt - 0.45}]]
            set wl [list [g [expr {$xa-$e}]] [g [expr {$yref-$hmax-$e}]] [g [expr {$xb+$e}]] [g [expr {$yref+$e}]]]
        } else {
            set yref [g [expr {$yb + 0.45}]]
            set wl [list [g [expr {$xa-$e}]] [g [expr {$yref-$e}]] [g [expr {$xb+$e}]] [g [expr {$yref+$hmax+$e}]]]
        }
        paint_um nwell {*}$wl
        lappend wells $wl
    }
    return $wells
}

# The p-tap guard ring (vss) around a box: a band of tap 0.41 um wide with
# contacts on its centre line (stopping short of the corners), li all
# round. Returns {outer inner li_y} (li_y: y of the bottom side's centre).
proc cells::ring {x1 y1 x2 y2} {
    set wr [tap_width]
    set ox1 [g [expr {$x1 - $wr}]]; set oy1 [g [expr {$y1 - $wr}]]
    set ox2 [g [expr {$x2 + $wr}]]; set oy2 [g [expr {$y2 + $wr}]]
    paint_um ptap $ox1 $oy1 $ox2 $y1
    paint_um ptap $ox1 $y2 $ox2 $oy2
    paint_um ptap $ox1 $y1 $x1 $y2
    paint_um ptap $x2 $y1 $ox2 $y2
    set h [expr {[r ct]/2.0}]
    set cb [g [expr {$oy1 + $wr/2.0}]]; set ctp [g [expr {$y2 + $wr/2.0}]]
    set cl [g [expr {$ox1 + $wr/2.0}]]; set cr [g [expr {$x2 + $wr/2.0}]]
    # Contacts: the horizontal sides run between the vertical sides' inner
    # edges, the vertical sides between the horizontal sides' inner edges
    # (each keeps its 0.12 tap enclosure at the ends).
    set s [expr {[r ct] + 0.05}]
    paint_um ptapc [g [expr {$x1 + 0.12}]] [g [expr {$cb-$h}]] [g [expr {$x2 - 0.12}]] [g [expr {$cb+$h}]]
    paint_um ptapc [g [expr {$x1 + 0.12}]] [g [expr {$ctp-$h}]] [g [expr {$x2 - 0.12}]] [g [expr {$ctp+$h}]]
    paint_um ptapc [g [expr {$cl-$h}]] [g [expr {$y1 + 0.12}]] [g [expr {$cl+$h}]] [g [expr {$y2 - 0.12}]]
    paint_um ptapc [g [expr {$cr-$h}]] [g [expr {$y1 + 0.12}]] [g [expr {$cr+$h}]] [g [expr {$y2 - 0.12}]]
    # li over the contacts, closed all round.
    paint_um li [g [expr {$cl-$h}]] [g [expr {$cb-$h}]] [g [expr {$cr+$h}]] [g [expr {$cb+$h}]]
    paint_um li [g [expr {$cl-$h}]] [g [expr {$ctp-$h}]] [g [expr {$cr+$h}]] [g [expr {$ctp+$h}]]
    paint_um li [g [expr {$cl-$h}]] [g [expr {$cb-$h}]] [g [expr {$cl+$h}]] [g [expr {$ctp+$h}]]
    paint_um li [g [expr {$cr-$h}]] [g [expr {$cb-$h}]] [g [expr {$cr+$h}]] [g [expr {$ctp+$h}]]
    return [dict create outer [list $ox1 $oy1 $ox2 $oy2] inner [list $x1 $y1 $x2 $y2] li_y $cb]
}

# A label on paint at (x, y) (not a port).
proc cells::label_at {name x y role} {
    box_um $x $y $x $y
    label $name c [t $role]
}
