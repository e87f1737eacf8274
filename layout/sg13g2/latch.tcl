# layout/sg13g2/latch.tcl -- the StrongARM comparator latch drawn in Magic
# for IHP SG13G2 (sourced by flow/layout.tcl inside a Magic session, kit
# loaded).
#
# Every transistor is drawn here from paint (no generator, no library cell).
# The cell is mirror-symmetric about x = 0 (each proc draws the left half
# and its mirror, or a row symmetric in itself) but for three things: M0,
# the tail switch, a common-mode device (its source is left of its gate,
# its drain right); the cross-coupling stubs (two wires cannot cross
# mirror-symmetrically: outp's crosses lower than outn's); and a short poly
# spur on outn's stub that evens out what the stubs' different heights
# leave on the two outputs (see layout::spur).
# SG13G2 has no local interconnect: contacts land on metal1, so metal1
# carries the device columns and metal2 the one wire that crosses them (the
# tail, on the axis).
# Rows, bottom to top (y grows up):
#   R1  M1|M2   input pair in one diffusion, the tail contact on the axis,
#               gate contacts (the inp/inn pads) above it; the tail's via
#               to metal2 below the tail column
#   R2  M3 M4   cross-coupled NMOS, one island each side: [outn | gate | xn]
#   gap         cross-coupling: a straight poly stub from each gate line
#               across the axis to a poly contact next to the other side's
#               output column (outp's stub lower, outn's upper); above the
#               stubs each gate line steps in toward the axis
#   R3          one PMOS row across the cell:
#               [xn | M9 | vdd | M7 | outn | M5 | vdd | M6 | outp | M8 | vdd | M10 | xp]
#               M5/M6 (gates from M3/M4's lines) share the vdd contact on the
#               axis; the clk devices (W 0.2 um, narrower than a contact: the
#               diffusion widens to a contact's enclosure at their contacts)
#               stay off the axis, away from the stubs
#   clk         a poly line above R3 joins M7..M10's gates and rises on the
#               axis, through the n-tap row, to M0's gate; the clk pin is a
#               poly contact on that riser
#   n-tap       (vdd) row over R3, its metal1 rail the vdd pin
#   M0          tail switch above the n-well, gate vertical on the axis:
#               source to the ring, drain (tail) down the axis in metal2 to
#               the input pair's tail contact
#   a p-tap ring (vss) around everything.
# Why M0 sits at the top: every clk femtofarad costs VDD^2 per decision
# from the clock driver, the tail's far less (it swings little and only
# through M0), so the long vertical wire is the tail's and the clk network
# is the short poly over R3. Why the clk gates stay off the axis: the stub
# that crosses nearer R3 would otherwise couple to clk more than the other
# one, an input offset that slows one polarity's decision.
#
# Units: microns everywhere; every coordinate is a multiple of the kit grid.
# layout::draw paints the current edit cell and returns the anchors dict that
# the planted-fault patches and the tests use instead of coordinates.

namespace eval layout {
    # Device sizes (um), as in the schematic (xschem/sg13g2/latch.sch); the
    # right-hand device of each pair mirrors the left one. LVS checks them.
    variable sizes {
        M0 {w 0.3  l 0.13}
        M1 {w 1.4  l 0.7}
        M3 {w 0.5  l 0.2}
        M5 {w 0.4  l 0.13}
        M7 {w 0.2  l 0.13}
        M9 {w 0.2  l 0.13}
    }
    variable R       ;# design rules (um), from the kit adapter
    variable T       ;# Magic paint type of each role, from the kit adapter
    variable grid
    variable anchors
    variable y       ;# row positions, set by layout::floorplan
    variable x       ;# column positions, set by layout::floorplan
    # Length (um) of a poly spur on outn's stub past the right gate line.
    # Part of outn's stub (the upper one) runs under the right gate line's
    # step, its own net, which shields it: outn carries about 0.02 fF less
    # to the supplies than outp. At +-1 LSB that much imbalance is an
    # offset that slowed one polarity's decision by about 20 ps and cost it
    # about 0.8 fJ at bcs. The spur puts the capacitance back: 0.14 um was
    # found by extracting (Magic, bcs R/C) and simulating the decide bench
    # at bcs for 0, 0.1, 0.14 and 0.2 um until both polarities' energies
    # agreed; the ramp offset bench then shows under 0.04 mV systematic
    # offset at typ and bcs, about 0.1 mV at wcs.
    variable spur 0.14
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
# Paint a box and its mirror image about x = 0.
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
# Round up onto the grid.
proc layout::gup {v} {
    variable grid
    g [expr {ceil($v / $grid - 1e-6) * $grid}]
}

# ---- derived rule values ---------------------------------------------------

proc layout::h {} { expr {[r Cnt.a]/2.0} }
# Diffusion width that encloses a contact (Cnt.c both sides).
proc layout::ct_diff {} { expr {[r Cnt.a] + 2*[r Cnt.c]} }
# Magic's via1 (cut plus metal2 enclosure) and the metal enclosures of it.
proc layout::via {} { g [expr {[r V1.a] + 2*[r M2.c]}] }
proc layout::v1_m1 {} { g [expr {[r V1.c] - [r M2.c]}] }
proc layout::v1_m1_dir {} { g [expr {[r V1.c1] - [r M2.c]}] }
proc layout::v1_m2_dir {} { g [expr {[r M2.c1] - [r M2.c]}] }
# Side of the smallest square metal1 pad (M1.d).
proc layout::pad {} { gup [expr {sqrt([r M1.d])}] }
# n/p tap to a gate of the other kind: pSD around the tap (pSD.c1 / pSD.d1)
# plus pSD's space to an NMOS gate (pSD.j) or enclosure of a PMOS gate (pSD.i).
proc layout::ptap_gate {} { g [expr {[r pSD.j] + [r pSD.c1]}] }
proc layout::ntap_gate {} { g [expr {[r pSD.i] + [r pSD.d1]}] }

# Height of a column of contact cuts that fits in a diffusion of width w:
# as many cuts as fit at the minimum pitch (Magic places the cuts of a
# contact area centred, so an area of exactly this span puts them where
# they are drawn).
proc layout::ct_n {len} {
    set n [expr {int(floor(($len + [r Cnt.b]) / ([r Cnt.a] + [r Cnt.b]) + 1e-9))}]
    if {$n < 1} { error "layout: $len um too short for a contact" }
    return $n
}
proc layout::ct_span_n {n} { g [expr {$n*[r Cnt.a] + ($n-1)*[r Cnt.b]}] }
proc layout::ct_span {w} {
    ct_span_n [ct_n [expr {max($w, [ct_diff]) - 2*[r Cnt.c]}]]
}

# Centre-to-centre distance from a contact column to the next gate of a
# device of width w and length l. A device narrower than a contact's
# diffusion widens at the contact, and the widening keeps Gat.d from the
# gate, so its contact sits Gat.d + Cnt.c away.
proc layout::ct_to_gate {l w} {
    set sp [expr {$w < [ct_diff] - 1e-9 ? max([r Cnt.f], [r Gat.d] + [r Cnt.c]) : [r Cnt.f]}]
    g [expr {[h] + $sp + $l/2.0}]
}

# ---- reusable pieces -------------------------------------------------------

# Start of a run of length len centred between a and b, on the grid (so the
# run keeps its exact length and Magic's cuts stay on the grid).
proc layout::centred {a b len} {
    variable grid
    g [expr {$a + floor(($b - $a - $len) / 2.0 / $grid + 1e-6) * $grid}]
}

# A contact column (kind: ndiffc pdiffc ptapc ntapc) of cuts centred at x
# from cy1 to cy2, with its metal1: the cut width across, M1.c1 past the ends
# along the column. Returns the metal1 box.
proc layout::contact_col {kind x cy1 cy2} {
    set h [h]
    paint_um $kind [g [expr {$x-$h}]] $cy1 [g [expr {$x+$h}]] $cy2
    set m [list [g [expr {$x-$h}]] [g [expr {$cy1-[r M1.c1]}]] [g [expr {$x+$h}]] [g [expr {$cy2+[r M1.c1]}]]]
    paint_um m1 {*}$m
    return $m
}
# The same along x (a contact row from cx1 to cx2 centred at y).
proc layout::contact_row {kind y cx1 cx2} {
    set h [h]
    paint_um $kind $cx1 [g [expr {$y-$h}]] $cx2 [g [expr {$y+$h}]]
    set m [list [g [expr {$cx1-[r M1.c1]}]] [g [expr {$y-$h}]] [g [expr {$cx2+[r M1.c1]}]] [g [expr {$y+$h}]]]
    paint_um m1 {*}$m
    return $m
}

# One diffusion strip with vertical gates from y0 (the bottom of its widest
# channel). cols: {c x} for a contact column centred at x, {g x l w} for a
# gate of length l and channel width w centred at x. align: the narrower
# channels share the widest one's centre line (centre) or its top edge
# (top). Each gate's channel runs from the contact before it to the one
# after it; a contact next to a channel narrower than a contact's enclosure
# gets a pad of that enclosure (the column pitch keeps the pad Gat.d from
# such a gate: ct_to_gate), centred on the widest neighbouring channel.
# Draws the diffusion, the gate poly with its Gat.c end caps (the caller
# extends poly for contacts and wiring), the contact columns (as many cuts
# as the narrower neighbouring channel takes) and their metal1. Returns a
# dict: diffusion box (y2: the top of the widest channel), and per contact
# column (key: its x) its cut span and metal1 span {ct1 ct2 m1 m2}.
proc layout::strip {kind y0 cols {align centre}} {
    set enc [r Cnt.c]; set h [h]; set e [expr {$h + $enc}]
    set first [lindex $cols 0]; set last [lindex $cols end]
    if {[lindex $first 0] ne "c" || [lindex $last 0] ne "c"} { error "layout: strip must start and end with a contact" }
    set wmax 0.0
    foreach c $cols { if {[lindex $c 0] eq "g"} { set wmax [expr {max($wmax, [lindex $c 3])}] } }
    set ytop [expr {$y0 + $wmax}]
    set n [llength $cols]
    set res [dict create x1 [g [expr {min([lindex $first 1], [lindex $last 1]) - $e}]] \
                         x2 [g [expr {max([lindex $first 1], [lindex $last 1]) + $e}]] \
                         y1 $y0 y2 [g [expr {$y0 + $wmax}]]]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $cols $i] what x l w
        if {$what eq "g"} {
            set xa [lindex $cols [expr {$i-1}] 1]; set xb [lindex $cols [expr {$i+1}] 1]
            set ym [chan_centre $align $ytop $wmax $w]
            set c1 [g [expr {$ym - $w/2.0}]]; set c2 [g [expr {$ym + $w/2.0}]]
            paint_um $kind [g [expr {min($xa,$xb) - $e}]] $c1 [g [expr {max($xa,$xb) + $e}]] $c2
            paint_um poly [g [expr {$x - $l/2.0}]] [g [expr {$c1 - [r Gat.c]}]] \
                          [g [expr {$x + $l/2.0}]] [g [expr {$c2 + [r Gat.c]}]]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $cols $i] what x
        if {$what ne "c"} continue
        # The narrower neighbouring channel sets the cuts (and a pad), the
        # wider one the centre line.
        set wn inf; set ww 0.0
        foreach j [list [expr {$i-1}] [expr {$i+1}]] {
            if {$j >= 0 && $j < $n} {
                set wn [expr {min($wn, [lindex $cols $j 3])}]
                set ww [expr {max($ww, [lindex $cols $j 3])}]
            }
        }
        set ym [chan_centre $align $ytop $wmax $ww]
        if {$wn < [ct_diff] - 1e-9} {
            paint_um $kind [g [expr {$x-$e}]] [g [expr {$ym-$e}]] [g [expr {$x+$e}]] [g [expr {$ym+$e}]]
        }
        set span [ct_span $wn]
        set cy1 [g [expr {$ym - $span/2.0}]]
        set cy2 [g [expr {$cy1 + $span}]]
        set m [contact_col ${kind}c $x $cy1 $cy2]
        dict set res col [g $x] [dict create ct1 $cy1 ct2 $cy2 m1 [lindex $m 1] m2 [lindex $m 3]]
    }
    if {$kind eq "ndiff"} { ndiff_extent [expr {max(abs([dict get $res x1]), abs([dict get $res x2]))}] }
    return $res
}
# Centre line of a channel of width w in a strip whose widest channel (wmax)
# ends at ytop.
proc layout::chan_centre {align ytop wmax w} {
    expr {$align eq "top" ? $ytop - $w/2.0 : $ytop - $wmax/2.0}
}
# A contact column's span in a strip's result: {ct1 ct2 m1 m2}.
proc layout::col {s x} { dict get $s col [g $x] }

# The widest |x| of NMOS diffusion so far (the ring keeps its spacing).
proc layout::ndiff_extent {x} { variable ndiff_x; set ndiff_x [expr {max($ndiff_x, $x)}] }

# A poly contact at (x, y): poly pad (Cnt.d round the cut) and the cut; the
# metal1 is the caller's (a pad, a wire).
proc layout::poly_contact {x y} {
    set h [h]; set e [expr {$h + [r Cnt.d]}]
    paint_um poly [g [expr {$x-$e}]] [g [expr {$y-$e}]] [g [expr {$x+$e}]] [g [expr {$y+$e}]]
    paint_um pc [g [expr {$x-$h}]] [g [expr {$y-$h}]] [g [expr {$x+$h}]] [g [expr {$y+$h}]]
}

# A via1 at (x, y) with the metal1 and metal2 that enclose it: metal1 by
# V1.c all round and V1.c1 along m1dir (x or y), metal2 by M2.c1 along
# m2dir. Returns the metal1 and metal2 boxes.
proc layout::via1_at {x y m1dir m2dir} {
    set v [expr {[via]/2.0}]
    paint_um via1 [g [expr {$x-$v}]] [g [expr {$y-$v}]] [g [expr {$x+$v}]] [g [expr {$y+$v}]]
    set ex [expr {$v + ($m1dir eq "x" ? [v1_m1_dir] : [v1_m1])}]
    set ey [expr {$v + ($m1dir eq "y" ? [v1_m1_dir] : [v1_m1])}]
    set m1 [list [g [expr {$x-$ex}]] [g [expr {$y-$ey}]] [g [expr {$x+$ex}]] [g [expr {$y+$ey}]]]
    paint_um m1 {*}$m1
    set ex [expr {$v + ($m2dir eq "x" ? [v1_m2_dir] : 0)}]
    set ey [expr {$v + ($m2dir eq "y" ? [v1_m2_dir] : 0)}]
    set m2 [list [g [expr {$x-$ex}]] [g [expr {$y-$ey}]] [g [expr {$x+$ex}]] [g [expr {$y+$ey}]]]
    paint_um m2 {*}$m2
    return [list $m1 $m2]
}

# A square metal1 pad of the minimum area (M1.d) centred at (x, y).
proc layout::m1_pad {x y} {
    set e [expr {[pad]/2.0}]
    set b [list [g [expr {$x-$e}]] [g [expr {$y-$e}]] [g [expr {$x+$e}]] [g [expr {$y+$e}]]]
    paint_um m1 {*}$b
    return $b
}


# ---- floorplan -------------------------------------------------------------

# Column and row positions from the rules: each gap is the largest of the
# spacings that meet across it (written out so a rule change moves them).
proc layout::floorplan {} {
    variable y; variable x
    set h [h]; set pe [expr {$h + [r Cnt.d]}]
    set pad2 [expr {[pad]/2.0}]
    set band [ct_diff]
    # Gap from the ring's inner edge to its metal1 (the band's centre line
    # plus the contacts' M1.c1).
    set rm1 [expr {$band/2.0 - $h - [r M1.c1]}]
    # --- x
    # Input pair pitch (contact to contact).
    set p [g [expr {2*[ct_to_gate [L M1] [W M1]]}]]
    # R3 from the axis out: vdd contact, M5/M6 gate at g1, output column at
    # xo (R2's inner column too), M7/M8 (and M3/M4) gate at xg, vdd (R2:
    # xn) at xx, M9/M10 gate at xg2, xn at x5. The output columns also keep
    # R2's islands Act.b apart.
    set g1 [ct_to_gate [L M5] [W M5]]
    set xo [g [expr {max(2*$g1, [r Act.b]/2 + $h + [r Cnt.c])}]]
    set d [g [expr {max([ct_to_gate [L M3] [W M3]], [ct_to_gate [L M7] [W M7]])}]]
    set xg [g [expr {$xo + $d}]]
    set xx [g [expr {$xg + $d}]]
    set d9 [ct_to_gate [L M9] [W M9]]
    set xg2 [g [expr {$xx + $d9}]]
    set x5 [g [expr {$xg2 + $d9}]]
    # Gate lines from R2 through the cross-coupling gap, as wide as M3's
    # gate; the stub contacts' poly keeps Gat.b from the other gate line.
    set wl [g [L M3]]
    set xc [g [expr {$xg - $wl/2 - [r Gat.b] - $pe}]]
    # M0: contacts either side of its vertical gate on the axis; the tail's
    # via1 right of its drain contact, not over it.
    set m0c [ct_to_gate [L M0] [W M0]]
    set m0v [g [expr {$m0c + $h + [via]/2}]]
    set x [dict create p $p g1 $g1 xo $xo d $d xg $xg xx $xx xg2 $xg2 x5 $x5 wl $wl xc $xc m0c $m0c m0v $m0v]

    # --- y
    # R1 from y = 0; the tail column's via1 below it.
    set y1 0.0
    set r1top [g [expr {$y1 + [W M1]}]]
    set r1c [g [expr {$y1 + ([W M1] - [ct_span [W M1]])/2.0}]]
    set r1m1 [g [expr {$y1 + ([W M1] + [ct_span [W M1]])/2.0 + [r M1.c1]}]]
    set tv [g [expr {$r1c - [r M1.c1] - [via]/2}]]
    # The ring's inner edge below R1: pSD.j + pSD.c1 from the input gates
    # (their channel is R1's full height), and its metal1 M1.b from the
    # tail via's pad.
    set ring1 [g [expr {min($y1 - max([ptap_gate], [r Act.b], [r Gat.c] + [r Gat.d]),
                            $tv - [via]/2 - [v1_m1_dir] - [r M1.b] + $rm1)}]]
    # Input gate contacts above R1: Cnt.e from it, and the pads' metal1
    # (their bottom flush with the cut's) clears the tail column's top by
    # M1.b (the spacing faults grow the pads toward each other over the
    # axis) with 0.02 to spare.
    set inpc [g [expr {max($r1top + [r Cnt.e] + $h, $r1m1 + [r M1.b] + 0.02 + $h)}]]
    # R2's gates clear the input gate poly (Gat.b) with their end caps.
    set y2 [g [expr {$inpc + $pe + [r Gat.b] + [r Gat.c]}]]
    set g0 [g [expr {$y2 + [W M3]}]]
    # Gap: outp's stub contact at ya (Cnt.e above R2), outn's at yb, clear of
    # each other's stub by Gat.b; the gate lines step in at yj, Gat.b above
    # the upper stub's contact pad (it lies under the left step).
    set ya [g [expr {$g0 + [r Cnt.e] + $h}]]
    set yb [g [expr {$ya + $pe + [r Gat.b] + [r Gat.a]/2}]]
    set yj [g [expr {$yb + $pe + [r Gat.b] + [r Gat.a]/2}]]
    # R3 (bottom of its widest channel): Gat.d above the steps, and the clk
    # gates' lower end caps (their narrower channels sit at the row's top
    # edge) Gat.b above the steps' outer ends; Cnt.e above the upper stub
    # contact; NW.d + NW.c above R2.
    set wn [expr {min([W M7], [W M9])}]
    set y3 [g [expr {max($yj + [r Gat.a]/2 + [r Gat.d],
                         $yj + [r Gat.a]/2 + [r Gat.b] + [r Gat.c] - ([W M5] - $wn),
                         $yb + $h + [r Cnt.e], $g0 + [r NW.d] + [r NW.c])}]]
    set r3top [g [expr {$y3 + [W M5]}]]
    # Top of the contact pads of R3's narrow-only contacts (xx, x5).
    set r3pad [g [expr {max($r3top, $r3top - $wn/2 + [ct_diff]/2)}]]
    # The clk line above R3, Gat.b above the M5/M6 gates' end caps.
    set cl1 [g [expr {max($r3top + [r Gat.c] + [r Gat.b], $r3pad + [r Gat.d])}]]
    set cl2 [g [expr {$cl1 + [r Gat.a]}]]
    # n-tap: Gat.d from the clk line, pSD.i + pSD.d1 from R3's gates, Act.b
    # from R3; its contacts and rail.
    set nt [g [expr {max($cl2 + [r Gat.d], $r3top + [ntap_gate], $r3pad + [r Act.b])}]]
    set ntc1 [g [expr {$nt + [r Cnt.c]}]]
    set ntc2 [g [expr {$ntc1 + [r Cnt.a]}]]
    set nttop [g [expr {$ntc2 + [r Cnt.c]}]]
    # The clk pin contact on the riser: its metal1 pad M1.b above the rail,
    # Cnt.e and Gat.d from the n-tap.
    set clkpc [g [expr {max($ntc2 + [r M1.b] + $pad2, $nttop + [r Cnt.e] + $h, $nttop + [r Gat.d] + $pe)}]]
    set wtop [g [expr {$nttop + [r NW.e]}]]
    # M0: NW.d above the well, Cnt.e above the clk contact, its contacts'
    # metal1 M1.b above the clk pad.
    set m0y [g [expr {max($wtop + [r NW.d], $clkpc + $h + [r Cnt.e],
                          $clkpc + $pad2 + [r M1.b] - ([W M0] - [ct_span [W M0]])/2 + [r M1.c1])}]]
    set m0top [g [expr {$m0y + [W M0]}]]
    # The ring's inner edge above M0: pSD.j + pSD.c1 from its gate, Act.b,
    # Gat.d from the gate's end cap.
    set ring2 [g [expr {$m0top + max([ptap_gate], [r Act.b], [r Gat.c] + [r Gat.d])}]]
    set y [dict create y1 $y1 r1top $r1top r1c $r1c r1m1 $r1m1 tv $tv ring1 $ring1 inpc $inpc \
               y2 $y2 g0 $g0 ya $ya yb $yb yj $yj y3 $y3 r3top $r3top r3pad $r3pad cl1 $cl1 cl2 $cl2 \
               nt $nt ntc1 $ntc1 ntc2 $ntc2 nttop $nttop clkpc $clkpc wtop $wtop m0y $m0y m0top $m0top \
               ring2 $ring2]
}
proc layout::Y {k} { variable y; dict get $y $k }
proc layout::X {k} { variable x; dict get $x $k }

# ---- the devices ----------------------------------------------------------

# M1/M2 in one diffusion: xn | inp | tail | inn | xp. The tail contact is on
# the axis; the gate contacts are above the strip; their metal1 pads are
# the inp/inn pins. Below the tail column, its via1 to the tail trunk.
proc layout::draw_input_pair {} {
    set l [L M1]; set w [W M1]; set p [X p]
    set s [strip ndiff [Y y1] [list [list c [expr {-$p}]] [list g [expr {-$p/2}] $l $w] \
              {c 0} [list g [expr {$p/2}] $l $w] [list c $p]]]
    set pcy [Y inpc]; set h [h]
    set pads {}
    foreach sx {-1 1} {
        set xc [expr {$sx*$p/2}]
        # Poly up from the gate into its contact (as wide as the gate).
        paint_um poly [g [expr {$xc-$l/2}]] [dict get $s y2] [g [expr {$xc+$l/2}]] [g [expr {$pcy+$h+[r Cnt.d]}]]
        poly_contact $xc $pcy
        # The pad: minimum-area square, its bottom flush with the cut's
        # (M1.c), centred on the cut across (M1.c1 along x).
        set e [expr {[pad]/2.0}]
        set b [list [g [expr {$xc-$e}]] [g [expr {$pcy-$h}]] [g [expr {$xc+$e}]] [g [expr {$pcy-$h+[pad]}]]]
        paint_um m1 {*}$b
        lappend pads $b
    }
    dict set ::layout::anchors pads_in $pads
    # The tail's via1 below the tail column (its metal1 joins the column).
    lassign [via1_at 0 [Y tv] y y] vm1 vm2
    paint_um m1 [lindex $vm1 0] [lindex $vm1 1] [lindex $vm1 2] [dict get [col $s 0] m1]
    dict set ::layout::anchors tail_via $vm2
    return $s
}

# M3/M4 (R2, one island a side: [outn | gate | xn]), the gate lines through
# the gap (stepping in at yj to M5/M6's gates next to the axis) and the PMOS
# row R3 (one strip across the cell, narrow channels at its top edge).
proc layout::draw_cross_pair {} {
    set xo [X xo]; set xg [X xg]; set xx [X xx]
    set g1 [X g1]; set xg2 [X xg2]; set x5 [X x5]
    foreach sx {-1 1} {
        set n [strip ndiff [Y y2] [list [list c [expr {$sx*$xo}]] [list g [expr {$sx*$xg}] [L M3] [W M3]] [list c [expr {$sx*$xx}]]]]
    }
    set half [list [list g $g1 [L M5] [W M5]] [list c $xo] [list g $xg [L M7] [W M7]] [list c $xx] [list g $xg2 [L M9] [W M9]] [list c $x5]]
    set cols [list {c 0} {*}$half]
    set left [lmap c [lreverse $cols] { lreplace $c 1 1 [expr {-[lindex $c 1]}] }]
    set pm [strip pdiff [Y y3] [concat [lrange $left 0 end-1] $cols] top]
    # Gate lines: wl wide from R2 up to the step, the step in to g1, M5's
    # length up to R3.
    set wl [X wl]; set l5 [L M5]; set pw [expr {[r Gat.a]/2.0}]
    set j1 [g [expr {[Y yj] - $pw}]]; set j2 [g [expr {[Y yj] + $pw}]]
    sym poly [g [expr {$xg-$wl/2}]] [dict get $n y2] [g [expr {$xg+$wl/2}]] $j2
    sym poly [g [expr {$g1-$l5/2}]] $j1 [g [expr {$xg+$wl/2}]] $j2
    sym poly [g [expr {$g1-$l5/2}]] $j1 [g [expr {$g1+$l5/2}]] [Y y3]
    return [dict create n $n p $pm]
}

# The clk network: M7..M10's gates up into a poly line above R3; a riser on
# the axis from the line up to M0's gate, through an opening of the n-tap
# row; on it, above the vdd rail, the clk pin contact and its metal1 pad.
proc layout::draw_clk {} {
    set xg [X xg]; set xg2 [X xg2]
    foreach {xk dev} [list $xg M7 $xg2 M9] {
        set l [L $dev]
        sym poly [g [expr {$xk-$l/2}]] [Y r3top] [g [expr {$xk+$l/2}]] [Y cl2]
    }
    set l9 [L M9]
    paint_um poly [g [expr {-$xg2-$l9/2}]] [Y cl1] [g [expr {$xg2+$l9/2}]] [Y cl2]
    set l0 [expr {[L M0]/2.0}]
    paint_um poly [g [expr {-$l0}]] [Y cl1] [g $l0] [Y m0y]
    poly_contact 0 [Y clkpc]
    set pad [m1_pad 0 [Y clkpc]]
    dict set ::layout::anchors clk_pad $pad
    # The clk pin's metal under the key the SKY130 layout gives its clk bar.
    dict set ::layout::anchors clk_bar $pad
}

# Cross-coupling in the gap: outp's stub leaves the left gate line (the
# gate of M3/M5, net outp) at ya, crosses the axis and ends in a poly
# contact at +xc whose metal1 joins the right output column (outp). outn's
# stub is its mirror at yb. The contact pads take the metal1 end cap along y.
proc layout::draw_cross_wires {} {
    set h [h]
    set xo [X xo]; set xg [X xg]; set xc [X xc]
    set pw [expr {[r Gat.a]/2.0}]
    set pads {}
    foreach {sx y} [list 1 [Y ya] -1 [Y yb]] {
        paint_um poly [expr {-$sx*$xg}] [g [expr {$y-$pw}]] [expr {$sx*$xc}] [g [expr {$y+$pw}]]
        poly_contact [expr {$sx*$xc}] $y
        set b [list [g [expr {$sx*($xc-$h)}]] [g [expr {$y-$h-[r M1.c1]}]] [g [expr {$sx*($xo+$h)}]] [g [expr {$y+$h+[r M1.c1]}]]]
        paint_um m1 {*}$b
        lappend pads [list [expr {min([lindex $b 0],[lindex $b 2])}] [lindex $b 1] [expr {max([lindex $b 0],[lindex $b 2])}] [lindex $b 3]]
    }
    # outn's compensating spur (see layout::spur).
    variable spur
    if {$spur > 0} {
        set x1 [g [expr {$xg + [X wl]/2}]]
        paint_um poly $x1 [g [expr {[Y yb]-$pw}]] [g [expr {$x1 + $spur}]] [g [expr {[Y yb]+$pw}]]
    }
    # pads: outp's (right, lower), outn's (left, upper).
    dict set ::layout::anchors stub_contacts [list [expr {-$xc}] [Y yb] $xc [Y ya]]
    dict set ::layout::anchors pads_out $pads
}

# xn / xp: R1's and R2's xn contact columns joined by a metal1 link; R3's
# xn contact (M9) by metal1 down its own column to R2's contact height and
# across to R2's xn column.
proc layout::draw_internal_nodes {pair cp} {
    set h [h]
    set p [X p]; set xx [X xx]; set x5 [X x5]
    set lx1 [g [expr {min($p, $xx) - $h}]]
    set lx2 [g [expr {max($p, $xx) + $h}]]
    set ly1 [dict get [col $pair $p] m1]
    set r2 [col [dict get $cp n] $xx]
    set ly2 [dict get $r2 m2]
    set r3 [col [dict get $cp p] $x5]
    foreach sx {-1 1} {
        paint_um m1 [expr {$sx*$lx1}] $ly1 [expr {$sx*$lx2}] $ly2
        paint_um m1 [g [expr {$sx*($x5-$h)}]] [dict get $r2 ct1] [g [expr {$sx*($x5+$h)}]] [dict get $r3 m2]
        paint_um m1 [g [expr {$sx*($xx-$h)}]] [dict get $r2 ct1] [g [expr {$sx*($x5+$h)}]] [dict get $r2 ct2]
    }
    dict set ::layout::anchors xn_trunk [list [expr {-$lx2}] $ly1 [expr {-$lx1}] $ly2]
    dict set ::layout::anchors xn_wire [list [g [expr {-$x5-$h}]] [dict get $r2 ct1] [g [expr {-$xx+$h}]] [dict get $r3 m2]]
}

# Output columns (metal1) from R2 to R3; vdd columns (the axis and +-xx)
# from R3 up to the n-tap rail.
proc layout::draw_columns {cp} {
    set h [h]
    set xo [X xo]; set xx [X xx]
    set r2 [col [dict get $cp n] $xo]
    set r3 [col [dict get $cp p] $xo]
    sym m1 [g [expr {$xo-$h}]] [dict get $r2 m1] [g [expr {$xo+$h}]] [dict get $r3 m2]
    sym m1 [g [expr {$xx-$h}]] [dict get [col [dict get $cp p] $xx] m1] [g [expr {$xx+$h}]] [Y ntc2]
    paint_um m1 [g [expr {-$h}]] [dict get [col [dict get $cp p] 0] m1] [g $h] [Y ntc2]
}

# N-tap row over R3 (vdd), open on the axis where the clk riser passes; its
# contacts and metal1 rail (the vdd pin, over the riser on the axis); the
# n-well over every PMOS and the tap.
proc layout::draw_ntap {cp} {
    set h [h]
    set nx [g [expr {[X xx] + $h + [r Cnt.c]}]]          ;# over the outer vdd columns
    set ox [g [expr {[L M0]/2.0 + [r Gat.d]}]]             ;# opening for the riser
    sym ntap $ox [Y nt] $nx [Y nttop]
    # Contacts from Cnt.f off the riser to Cnt.c inside the tap's end.
    set a [g [expr {max([L M0]/2.0 + [r Cnt.f], $ox + [r Cnt.c])}]]
    set len [ct_span_n [ct_n [expr {$nx - [r Cnt.c] - $a}]]]
    set cy [g [expr {([Y ntc1] + [Y ntc2])/2.0}]]
    foreach sx {-1 1} {
        set m [contact_row ntapc $cy [expr {min($sx*$a, $sx*($a+$len))}] [expr {max($sx*$a, $sx*($a+$len))}]]
    }
    set mx [g [expr {max([lindex $m 2], [X xx] + $h)}]]
    set rail [list [expr {-$mx}] [Y ntc1] $mx [Y ntc2]]
    paint_um m1 {*}$rail
    set px [dict get $cp p x2]
    set wx [g [expr {max($nx, $px) + [r NW.c]}]]
    set well [list [expr {-$wx}] [g [expr {[Y y3] - [r NW.c]}]] $wx [Y wtop]]
    paint_um nwell {*}$well
    dict set ::layout::anchors vdd_rail $rail
    dict set ::layout::anchors nwell $well
    return $well
}

# M0 above the n-well: [vss | clk gate on the axis | tail]. Its gate is the
# top of the clk riser. The source's metal1 runs up into the ring's; the
# drain's metal1 takes a via1 right of its contact, and metal2 runs from
# there to the axis and down the axis (the tail trunk, crossing both stubs
# alike) to the via below the input pair's tail column.
proc layout::draw_m0 {} {
    set h [h]
    set c [X m0c]
    set s [strip ndiff [Y m0y] [list [list c [expr {-$c}]] [list g 0 [L M0] [W M0]] [list c $c]]]
    set vy [g [expr {[Y m0y] + [W M0]/2.0}]]
    set vx [X m0v]
    m1_pad $vx $vy
    lassign [via1_at $vx $vy x x] vm1 vm2
    set w2 [expr {[r M2.a]/2.0}]
    set tv [dict get $::layout::anchors tail_via]
    paint_um m2 [g [expr {-$w2}]] [lindex $vm2 1] [lindex $vm2 2] [lindex $vm2 3]
    set trunk [list [g [expr {-$w2}]] [lindex $tv 1] [g $w2] [lindex $vm2 3]]
    paint_um m2 {*}$trunk
    dict set ::layout::anchors tail_trunk $trunk
    dict set ::layout::anchors m0 [dict create gate_x 0 source [col $s [expr {-$c}]] drain [col $s $c] via $vm2]
    return $s
}

# The p-tap guard ring (vss): a closed band of p+ tap (one type, Magic's
# psd) around every device, as wide as a contact's enclosure everywhere,
# contacted on all four sides with metal1 over the contacts all round. The
# bottom and top contact rows run the band's width; the side columns stop
# Cnt.b short of them. The bottom row is split on the axis: bare metal for
# the vss pin label.
proc layout::draw_ring {well} {
    set h [h]; set e [r Cnt.c]
    set wr [g [ct_diff]]                                  ;# band width
    variable ndiff_x
    set ix [g [expr {max([lindex $well 2] + [r NW.f], $ndiff_x + [r Act.b])}]]
    set iy1 [Y ring1]
    set iy2 [g [expr {max([lindex $well 3] + [r NW.f], [Y ring2])}]]
    set ox [g [expr {$ix + $wr}]]; set oy1 [g [expr {$iy1 - $wr}]]; set oy2 [g [expr {$iy2 + $wr}]]
    # Tap band: four sides.
    paint_um ptap [expr {-$ox}] $oy1 $ox $iy1
    paint_um ptap [expr {-$ox}] $iy2 $ox $oy2
    sym ptap $ix $iy1 $ox $iy2
    set xm [g [expr {$ix + $wr/2.0}]]                     ;# band centre lines
    set yb [g [expr {$oy1 + $wr/2.0}]]
    set yt [g [expr {$iy2 + $wr/2.0}]]
    # Bottom row in two halves, top row whole, sides between.
    set a [g [expr {[r Cnt.b]/2.0}]]
    set n [ct_n [expr {$ox - $e - $a}]]
    set len [ct_span_n $n]
    foreach sx {-1 1} {
        set x1 [g [expr {$sx*($ox - $e)}]]; set x2 [g [expr {$sx*($ox - $e - $len)}]]
        paint_um ptapc $x1 [g [expr {$yb-$h}]] $x2 [g [expr {$yb+$h}]]
    }
    set lt [ct_span_n [ct_n [expr {2*($ox - $e)}]]]
    paint_um ptapc [g [expr {-$lt/2.0}]] [g [expr {$yt-$h}]] [g [expr {$lt/2.0}]] [g [expr {$yt+$h}]]
    set s1 [g [expr {$yb + $h + [r Cnt.b]}]]; set s2 [g [expr {$yt - $h - [r Cnt.b]}]]
    set ls [ct_span_n [ct_n [expr {$s2 - $s1}]]]
    set sa [centred $s1 $s2 $ls]
    sym ptapc [g [expr {$xm-$h}]] $sa [g [expr {$xm+$h}]] [g [expr {$sa + $ls}]]
    # Metal1 over the contacts all round: M1.c1 past every cut edge.
    set m [expr {$h + [r M1.c1]}]
    paint_um m1 [g [expr {-$xm-$m}]] [g [expr {$yb-$m}]] [g [expr {$xm+$m}]] [g [expr {$yb+$m}]]
    paint_um m1 [g [expr {-$xm-$m}]] [g [expr {$yt-$m}]] [g [expr {$xm+$m}]] [g [expr {$yt+$m}]]
    sym m1 [g [expr {$xm-$m}]] [g [expr {$yb-$m}]] [g [expr {$xm+$m}]] [g [expr {$yt+$m}]]
    # M0's source column runs up into the ring's metal1.
    set v [dict get $::layout::anchors m0 source]
    set sx [expr {-[X m0c]}]
    paint_um m1 [g [expr {$sx-$h}]] [dict get $v m1] [g [expr {$sx+$h}]] [g [expr {$yt-$m}]]
    set rail [list [g [expr {-$xm-$m}]] [g [expr {$yb-$m}]] [g [expr {$xm+$m}]] [g [expr {$yb+$m}]]]
    dict set ::layout::anchors vss_rail $rail
    dict set ::layout::anchors ring [dict create layers [list [t ptap] [t ptapc]] \
        outer [list [expr {-$ox}] $oy1 $ox $oy2] inner [list [expr {-$ix}] $iy1 $ix $iy2] width $wr]
}

# Pin labels on metal the cell itself paints, made ports in the order of
# the schematic's .subckt line (vdd vss clk inp inn outp outn = 1..7). One
# label a net (Magic's extresist fails on two port labels on one net).
proc layout::pins {} {
    set a $::layout::anchors
    lassign [dict get $a pads_out] op on
    lassign [dict get $a pads_in] pl pr
    set cy {{b} {expr {([lindex $b 1] + [lindex $b 3]) / 2.0}}}
    set cx {{b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}}
    set xo [X xo]
    # Label points: on each pin's metal, clear of contact cuts.
    set clk [dict get $a clk_pad]
    set pins [list \
        vdd  0.0 [apply $cy [dict get $a vdd_rail]] m1 \
        vss  0.0 [apply $cy [dict get $a vss_rail]] m1 \
        clk  0.0 [expr {[lindex $clk 3] - 0.03}] m1 \
        inp  [apply $cx $pl] [expr {[lindex $pl 3] - 0.04}] m1 \
        inn  [apply $cx $pr] [expr {[lindex $pr 3] - 0.04}] m1 \
        outp $xo [apply $cy $op] m1 \
        outn [expr {-$xo}] [apply $cy $on] m1]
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

# Names of the internal nets on their own paint (labels, not ports): the
# extraction then calls xn, xp and tail what the schematic calls them, so
# flow/pex.tcl can give each extracted device its schematic name and order.
# M1 (gate inp, left pad) drains into the left link: xn; M2 into the right.
proc layout::net_labels {pair} {
    set a $::layout::anchors
    lassign [dict get $a xn_trunk] x1 y1 x2 y2
    set x [g [expr {($x1 + $x2)/2.0}]]
    # On the link just above R1's contact column.
    set y [g [expr {[dict get [col $pair [X p]] m2] + 0.05}]]
    foreach {name lx} [list xn $x xp [expr {-$x}]] {
        box_um $lx $y $lx $y
        label $name c [t m1]
    }
    # tail: on the metal2 trunk between R1 and R2.
    set y [g [expr {([Y r1top] + [Y y2])/2.0}]]
    box_um 0 $y 0 $y
    label tail c [t m2]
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
    set pair [draw_input_pair]
    set cp [draw_cross_pair]
    draw_cross_wires
    draw_clk
    draw_internal_nodes $pair $cp
    draw_columns $cp
    set well [draw_ntap $cp]
    draw_m0
    draw_ring $well
    pins
    net_labels $pair
    # Fault anchors (microns). open_net: outp's output column between its
    # stub pad and R3's contact; cutting it parts M6's and M8's drains from
    # M4's drain, the pin and M3/M5's gates. spacing: the facing edges of
    # the inp and inn pads (metal1, different nets): right edge of a, left
    # edge of b.
    # The cut is M1.b (and a margin) tall, just above the stub pad, so the
    # piece left above it keeps the metal1 minimum area (M1.d).
    set xo [X xo]
    lassign [dict get $anchors pads_out] op on
    set y1 [g [expr {[lindex $op 3] + 0.05}]]
    set y2 [g [expr {$y1 + [r M1.b] + 0.02}]]
    set top [dict get [col [dict get $cp p] $xo] m2]
    if {($top - $y2) * [r M1.a] < [r M1.d]} { error "layout: no room for the open-net cut" }
    dict set anchors open_net [dict create net outp layer [t m1] \
        box [list [g [expr {$xo - 0.1}]] $y1 [g [expr {$xo + 0.1}]] $y2]]
    lassign [dict get $anchors pads_in] pl pr
    dict set anchors spacing [dict create layer [t m1] nets {inp inn} axis x \
        a $pl b $pr gap [g [expr {[lindex $pr 0] - [lindex $pl 2]}]]]
    dict set anchors bbox_um [dict get $anchors ring outer]
    return $anchors
}
