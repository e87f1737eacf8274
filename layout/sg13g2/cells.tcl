# layout/sg13g2/cells.tcl -- reusable layout procs for IHP SG13G2 (Magic,
# kit loaded): MOS strips, rppd resistors with dummies, contacts, vias,
# stubs and channel-routed tracks, supply rails, a p-tap guard ring.
# Sourced by layout/sg13g2/comparator.tcl; the C-DAC and the top level can
# use the same procs.
#
# The drawing model ("band"): a cell is one band, bottom to top
#   vss rail    p-tap row, metal1 over it (the NMOS bulk and the vss net)
#   N row       NMOS strips and rppd resistors, their tops aligned at yN
#   channel     horizontal metal2 tracks, one net a track stretch
#   P row       PMOS strips in the n-well, their bottoms aligned at yP
#   vdd rail    n-tap row, metal1 over it
# Every terminal (a contact column, a gate's poly contact, a resistor head)
# sits on a column of a global grid (pitch S) and reaches the channel by a
# straight metal1 stub ending in a via1 on its net's track. NMOS columns are
# the even ones, PMOS columns the odd ones, so an NMOS stub (coming up) and
# a PMOS stub (coming down) never share a column: the channel needs no
# vertical constraints and the left-edge algorithm packs the tracks.
# vss contacts of the N row run down to the vss rail, vdd contacts of the P
# row up to the vdd rail; a "feed" column in the P row brings vdd down to
# the channel for the resistors that end on vdd.
# Cells abut side by side on the same band geometry (shared yN, yP, track
# positions, rails): a net that leaves a cell has a global track, drawn by
# each cell over its own terminals and by the top cell between cells.
# Tap columns (p-tap in the N row, n-tap in the P row, joined to their
# rails) open every row and follow about every 9 um (latch-up LU.a/LU.b:
# a tap within 20 um of every diffusion). Bands stacked above each other
# meet by metal3 trunks (cells::trunk) on columns of their own.
# Procs: contact_col, contact_row, poly_contact, via1_at, via2_at (vias);
# track, stub, trunk (routing); place_row, terminals, left_edge (placement
# and track assignment); draw_strip (a MOS strip: any sequence of contacts
# and gates, fingers of one device or several devices sharing diffusion),
# draw_bar, draw_res, draw_folded (rppd resistors, dummies); draw_tap_col,
# rails, guard_ring (taps); label_on, port_on (labels).
#
# Units: microns; every coordinate is checked onto the kit grid.

namespace eval cells {
    variable R          ;# design rules (um), from the kit adapter
    variable T          ;# Magic paint type of each role
    variable grid
    # Column pitch: a via1 pad (0.21 wide) beside a 0.16 metal1 stub keeps
    # M1.b (0.18): 0.105 + 0.18 + 0.08 = 0.365; vias of two columns side by
    # side keep V1.b (0.22): 0.19 + 0.22 = 0.41; rounded up.
    variable S 0.42
    # Track pitch: metal2 width M2.a plus M2.b.
    variable TP 0.41
    # Band geometry, set by cells::band_geometry.
    variable geo
    # Stub reach: net -> track indices its stubs run to (no via there)
    # besides its own, so the two sides of a differential pair have stubs
    # of one length (the caller sets it before drawing a cell).
    variable reach {}
}

proc cells::init {} {
    variable R; variable T; variable grid
    set R [kit::get rules_um]
    set T [dict merge [kit::get magic_types] {pres pres m3 metal3 via2 via2}]
    set grid [kit::get grid_um]
}
proc cells::r {key} { variable R; dict get $R $key }
proc cells::t {role} { variable T; dict get $T $role }

# Microns -> internal units (exact multiple of the grid, or an error).
proc cells::iu {um} {
    variable grid
    set n [expr {$um / $grid}]
    set k [expr {round($n)}]
    if {abs($n - $k) > 1e-6} { error "cells: $um um is off the $grid um grid" }
    return ${k}i
}
# Round onto the grid (sums of rule values pick up floating-point dust).
proc cells::g {v} {
    variable grid
    set s [format %.4f [expr {round($v / $grid) * $grid}]]
    set s [string trimright [string trimright $s 0] .]
    expr {$s eq "-0" || $s eq "" ? 0 : $s}
}
proc cells::gup {v} { variable grid; g [expr {ceil($v / $grid - 1e-6) * $grid}] }
proc cells::box_um {x1 y1 x2 y2} {
    box values [iu [g [expr {min($x1,$x2)}]]] [iu [g [expr {min($y1,$y2)}]]] \
               [iu [g [expr {max($x1,$x2)}]]] [iu [g [expr {max($y1,$y2)}]]]
}
proc cells::paint_um {role x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2; paint [t $role] }
# Column k -> x (um).
proc cells::X {k} { variable S; g [expr {$k * $S}] }

# ---- derived rule values ----------------------------------------------------
proc cells::h {} { expr {[r Cnt.a]/2.0} }
proc cells::ct_diff {} { expr {[r Cnt.a] + 2*[r Cnt.c]} }
proc cells::via {} { g [expr {[r V1.a] + 2*[r M2.c]}] }
proc cells::ct_n {len} {
    set n [expr {int(floor(($len + [r Cnt.b]) / ([r Cnt.a] + [r Cnt.b]) + 1e-9))}]
    if {$n < 1} { error "cells: $len um too short for a contact" }
    return $n
}
proc cells::ct_span_n {n} { g [expr {$n*[r Cnt.a] + ($n-1)*[r Cnt.b]}] }
proc cells::ct_span {w} { ct_span_n [ct_n [expr {max($w, [ct_diff]) - 2*[r Cnt.c]}]] }
# Centre distance a contact column needs to the next gate (length l, width w).
proc cells::ct_to_gate {l w} {
    set sp [expr {$w < [ct_diff] - 1e-9 ? max([r Cnt.f], [r Gat.d] + [r Cnt.c]) : [r Cnt.f]}]
    g [expr {[h] + $sp + $l/2.0}]
}
# Columns (an even number: the row keeps its parity) from a contact to the
# next gate.
proc cells::gate_steps {l w} {
    variable S
    set n [expr {int(ceil([ct_to_gate $l $w] / $S - 1e-9))}]
    expr {$n + ($n % 2)}
}

# ---- primitive pieces -------------------------------------------------------

# A contact column (ndiffc pdiffc psc nsc) centred at x from cy1 to cy2 and
# its metal1 (M1.c1 past the ends). Returns the metal1 box.
proc cells::contact_col {kind x cy1 cy2} {
    set h [h]
    paint_um $kind [expr {$x-$h}] $cy1 [expr {$x+$h}] $cy2
    set m [list [g [expr {$x-$h}]] [g [expr {$cy1-[r M1.c1]}]] [g [expr {$x+$h}]] [g [expr {$cy2+[r M1.c1]}]]]
    paint_um m1 {*}$m
    return $m
}
# A contact row along x centred at y (tap rails).
proc cells::contact_row {kind y cx1 cx2} {
    set h [h]
    paint_um $kind $cx1 [expr {$y-$h}] $cx2 [expr {$y+$h}]
}
# A poly contact (poly pad Cnt.d round the cut) at (x, y); its metal1 is the
# stub's.
proc cells::poly_contact {x y} {
    set h [h]; set e [expr {$h + [r Cnt.d]}]
    paint_um poly [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    paint_um pc [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# A via1 at (x, y) on a vertical metal1 stub and a horizontal metal2 track:
# metal1 by V1.c1 along the stub, metal2 by M2.c1 along the track (Magic's
# via1 includes M2.c). Returns the metal1 pad.
proc cells::via1_at {x y} {
    set v [expr {[via]/2.0}]
    paint_um via1 [expr {$x-$v}] [expr {$y-$v}] [expr {$x+$v}] [expr {$y+$v}]
    set ex [expr {$v + [r V1.c] - [r M2.c]}]
    set ey [expr {$v + [r V1.c1] - [r M2.c]}]
    set m1 [list [g [expr {$x-$ex}]] [g [expr {$y-$ey}]] [g [expr {$x+$ex}]] [g [expr {$y+$ey}]]]
    paint_um m1 {*}$m1
    set ex [expr {$v + [r M2.c1] - [r M2.c]}]
    paint_um m2 [expr {$x-$ex}] [expr {$y-$v}] [expr {$x+$ex}] [expr {$y+$v}]
    return $m1
}
# A metal2 track stretch at y from x1 to x2 (the caller's ends are via
# centres; the track runs M2.c1 past their pads, and at least M2.d long).
proc cells::track {y x1 x2} {
    set w [expr {[r M2.a]/2.0}]
    set e [expr {[via]/2.0 + [r M2.c1]}]
    set a [expr {min($x1,$x2) - $e}]; set b [expr {max($x1,$x2) + $e}]
    set lmin [expr {[r M2.d] / [r M2.a]}]
    if {$b - $a < $lmin} {
        set m [expr {($a + $b)/2.0}]
        set a [expr {$m - $lmin/2.0 - 0.05}]; set b [expr {$m + $lmin/2.0 + 0.05}]
    }
    set a [g [expr {floor($a / 0.005) * 0.005}]]; set b [gup $b]
    paint_um m2 $a [g [expr {$y-$w}]] $b [g [expr {$y+$w}]]
    return [list $a [g [expr {$y-$w}]] $b [g [expr {$y+$w}]]]
}

# ---- placement (no paint): columns of every element ---------------------------

# Place one row. items (left to right):
#   {at K}            next element at column K (K of the row's parity)
#   {gap N}           skip N columns
#   {s E E ...}       a diffusion strip; E = {c net} (contact column) or
#                     {g dev net w l} (a gate); it starts and ends with c;
#                     a first element {rows n} stacks n rows of it (units
#                     of a device: one gate a row)
#   {r dev top bot l w dir}   an rppd resistor: its bar on one column, the
#                     top head's net `top` there, the bottom head's net
#                     `bot` brought up by a metal1 return line two columns
#                     to the right (dir 1) or left (dir -1)
#   {d l w dir ?net?} a dummy resistor bar (same shape; tied to net, a
#                     supply, by its top head's contact)
#   {feed net}        (P row) a metal1 column from the vdd rail to the
#                     channel (vdd for the resistors)
#   {tap}             a tap column (also put in automatically, see below)
#   {hold}            no automatic tap column before the next strip (a
#                     strip that must keep its place, e.g. on an axis)
# Returns a list of placed elements, each a dict: kind (c g r d feed), col,
# and the element's fields.
proc cells::place_row {side items k0 {autotap 1}} {
    set par [expr {$side eq "N" ? 0 : 1}]
    set k [expr {$k0 + $par}]
    set out {}
    # Latch-up (LU.a, LU.b): every diffusion within 20 um of a tap of its
    # well. A tap column (p-tap in the N row, n-tap in the P row, joined
    # to the rail) opens the row and follows every 9 um or so.
    set lasttap -1000
    set lastbar -1000
    set hold 0
    foreach it $items {
        set what [lindex $it 0]
        if {$what eq "hold"} { set hold 1; continue }
        if {$autotap && $what eq "s" && $k - $lasttap > 22 && !$hold} {
            lappend out [dict create kind tap col $k side $side]
            set lasttap $k
            incr k 2
        }
        switch -- $what {
            at {
                set k [lindex $it 1]
                if {($k - $par) % 2} { error "cells: column $k has the wrong parity for $side" }
            }
            gap { incr k [lindex $it 1] }
            s {
                set els [lrange $it 1 end]
                set rows 1
                if {[lindex $els 0 0] eq "rows"} { set rows [lindex $els 0 1]; set els [lrange $els 1 end] }
                set kk $k
                set prev ""
                for {set i 0} {$i < [llength $els]} {incr i} {
                    set e [lindex $els $i]
                    if {$i > 0} {
                        # Distance from the previous element: a gate and its
                        # contacts keep ct_to_gate.
                        set gl [expr {[lindex $e 0] eq "g" ? $e : $prev}]
                        incr kk [gate_steps [lindex $gl 4] [lindex $gl 3]]
                    }
                    if {[lindex $e 0] eq "c"} {
                        lappend out [dict create kind c col $kk net [lindex $e 1] side $side strip $k rows $rows]
                    } else {
                        lassign $e - dev net w l
                        lappend out [dict create kind g col $kk dev $dev net $net w $w l $l side $side strip $k rows $rows]
                    }
                    set prev $e
                }
                set k [expr {$kk + 2}]
                set hold 0
            }
            rf {
                # A folded resistor: two bars of l/2 four columns apart, the
                # net `top` on the first bar's top head, `bot` on the
                # second's, the bottom heads joined in metal1 (two rppd in
                # series: netgen adds their lengths).
                lassign $it - dev top bot l w
                set kb [expr {max($k, $lastbar + 4)}]
                set kb2 [expr {$kb + 4}]
                set lastbar $kb2
                lappend out [dict create kind rf col $kb ret $kb2 dev $dev top $top bot $bot l $l w $w side N]
                set k [expr {$kb2 + 2}]
            }
            pw {
                # PMOS in the N row (a tall PMOS that would make the P row
                # tall): its own n-well, an n-tap column (vdd) at the end
                # given (left or right), two free columns either side (NW.d
                # to the NMOS, NW.f to the p-taps).
                if {$side ne "N"} { error "cells: pw belongs to the N row" }
                set at [lindex $it 1]
                set els [lrange $it 2 end]
                incr k 2
                if {$at eq "left"} { lappend out [dict create kind wtap col $k side N strip [expr {$k + 2}]]; incr k 2 }
                set k0s $k
                set kk $k
                set prev ""
                for {set i 0} {$i < [llength $els]} {incr i} {
                    set e [lindex $els $i]
                    if {$i > 0} {
                        set gl [expr {[lindex $e 0] eq "g" ? $e : $prev}]
                        incr kk [gate_steps [lindex $gl 4] [lindex $gl 3]]
                    }
                    if {[lindex $e 0] eq "c"} {
                        lappend out [dict create kind c col $kk net [lindex $e 1] side N strip $k0s rows 1 ptype 1]
                    } else {
                        lassign $e - dev net w l
                        lappend out [dict create kind g col $kk dev $dev net $net w $w l $l side N strip $k0s rows 1 ptype 1]
                    }
                    set prev $e
                }
                set k [expr {$kk + 2}]
                if {$at eq "right"} { lappend out [dict create kind wtap col $k side N strip $k0s]; incr k 2 }
                incr k 2
                set hold 0
            }
            r - d {
                if {$side ne "N"} { error "cells: resistors belong to the N row" }
                if {$what eq "r"} {
                    lassign $it - dev top bot l w dir
                } else {
                    # A dummy's net (a supply) ties its poly to a rail.
                    lassign $it - l w dir top
                    set dev ""; set bot ""
                }
                # Bars keep four columns apart (Sal.c + Sal.d from the
                # neighbour's heads), whichever side their return lines are.
                if {$dir == 0} {
                    set kb [expr {max($k, $lastbar + 4)}]; set kr $kb
                } elseif {$dir > 0} {
                    set kb [expr {max($k, $lastbar + 4)}]; set kr [expr {$kb + 2}]
                } else { set kr $k; set kb [expr {max($k + 2, $lastbar + 4)}] }
                set lastbar $kb
                lappend out [dict create kind $what col $kb ret $kr dev $dev top $top bot $bot l $l w $w side N]
                set k [expr {max($kb, $kr) + 2}]
            }
            feed {
                lappend out [dict create kind feed col $k net [lindex $it 1] side $side]
                incr k 2
            }
            tap {
                lappend out [dict create kind tap col $k side $side]
                set lasttap $k
                incr k 2
            }
            default { error "cells: unknown row item $it" }
        }
    }
    return $out
}

# Terminals of placed elements: {net col side what} (what: c g rt rb feed).
proc cells::terminals {placed} {
    set out {}
    foreach e $placed {
        switch -- [dict get $e kind] {
            c - g - feed { lappend out [list [dict get $e net] [dict get $e col] [dict get $e side] [dict get $e kind]] }
            wtap { lappend out [list vdd [dict get $e col] N wtap] }
            r {
                lappend out [list [dict get $e top] [dict get $e col] N rt]
                lappend out [list [dict get $e bot] [dict get $e ret] N rb]
            }
            rf {
                lappend out [list [dict get $e top] [dict get $e col] N rt]
                lappend out [list [dict get $e bot] [dict get $e ret] N rt]
            }
            d {
                if {[dict get $e top] ne ""} { lappend out [list [dict get $e top] [dict get $e col] N rt] }
            }
        }
    }
    return $out
}

# Left-edge track assignment: intervals {net c1 c2}; returns dict net ->
# track index (from base). Two stretches share a track when they are at
# least `sep` columns apart.
proc cells::left_edge {intervals base {sep 3}} {
    set iv [lsort -integer -index 1 $intervals]
    set ends {}
    set res [dict create]
    foreach i $iv {
        lassign $i net a b
        set t -1
        for {set j 0} {$j < [llength $ends]} {incr j} {
            if {[lindex $ends $j] + $sep <= $a} { set t $j; break }
        }
        if {$t < 0} { set t [llength $ends]; lappend ends $b } else { lset ends $t $b }
        dict set res $net [expr {$base + $t}]
    }
    return $res
}

# ---- band geometry --------------------------------------------------------

# From the deepest N element (um below yN), the tallest P element (um above
# yP) and the number of tracks: rails, rows and the channel's track
# positions. The vss rail's bottom is y = 0.
proc cells::band_geometry {ndepth pheight ntracks {y0 0.0}} {
    variable geo; variable TP
    set rail 0.50                       ;# tap rail height
    set yN [g [expr {$y0 + $rail + 1.0 + $ndepth}]]
    # Tracks: the first one clears the N gate contacts' metal1 pads.
    set t0 [g [expr {$yN + 0.80}]]
    set tr {}
    for {set i 0} {$i < $ntracks} {incr i} { lappend tr [g [expr {$t0 + $i*$TP}]] }
    set ylast [expr {$ntracks ? [lindex $tr end] : $t0}]
    set yP [g [expr {$ylast + 0.80}]]
    set ptop [g [expr {$yP + $pheight}]]
    set nt1 [g [expr {$ptop + 0.60}]]
    set nt2 [g [expr {$nt1 + $rail}]]
    set geo [dict create y0 $y0 rail $rail r1 [g [expr {$y0 + $rail}]] yN $yN yP $yP tracks $tr ptop $ptop nt1 $nt1 nt2 $nt2 \
                 well1 [g [expr {$yP - [r NW.c]}]] well2 [g [expr {$nt2 + [r NW.e]}]]]
    return $geo
}
proc cells::G {key} { variable geo; dict get $geo $key }
proc cells::track_y {i} { lindex [G tracks] $i }

# Depth below yN of an N element, height above yP of a P element.
proc cells::elem_extent {e} {
    switch -- [dict get $e kind] {
        g {
            set n [dict get $e rows]
            if {$n == 1} { return [expr {[dict get $e w] + [r Gat.c]}] }
            # Rows pitch max(W, contact diffusion) + Act.b (draw_strip).
            return [expr {($n-1)*(max([dict get $e w], [ct_diff]) + [r Act.b]) + [dict get $e w] + [r Gat.c]}]
        }
        r - d { return [expr {[dict get $e l] + [res_head]*2 + 0.1}] }
        rf { return [expr {[dict get $e l]/2.0 + [res_head]*2 + 0.1}] }
        default { return 0.0 }
    }
}
# rppd head: Rppd.c from the body to the cut, the cut, Cnt.d poly past it.
proc cells::res_head {} { expr {0.20 + [r Cnt.a] + [r Cnt.d]} }

# ---- drawing ----------------------------------------------------------------

# Draw one diffusion strip of placed elements (els: its c/g elements in
# order). N strips hang below yN, P strips stand on yP. A strip of `rows`
# rows repeats its diffusion that many times away from the channel (Act.b
# apart): every gate line crosses all rows (one transistor a row: units of
# one device stacked), every contact column's metal1 joins its cuts in all
# rows. Returns a dict col -> terminal end y (the metal1 end nearest the
# channel) for its contacts and gates, and per contact its metal1 box.
proc cells::draw_strip {side els} {
    set N [expr {$side eq "N"}]
    set kind [expr {$N ? "ndiff" : "pdiff"}]
    # A PMOS strip in the N row (its n-well drawn by draw_rows).
    if {[dict exists [lindex $els 0] ptype]} { set kind pdiff }
    set enc [r Cnt.c]; set h [h]; set e [expr {$h + $enc}]
    set y0 [expr {$N ? [G yN] : [G yP]}]
    set sg [expr {$N ? -1 : 1}]        ;# away from the channel
    set n [llength $els]
    set rows [expr {[dict exists [lindex $els 0] rows] ? [dict get [lindex $els 0] rows] : 1}]
    set wmax 0.0
    foreach el $els { if {[dict get $el kind] eq "g"} { set wmax [expr {max($wmax, [dict get $el w])}] } }
    set pitch [g [expr {max($wmax, [ct_diff]) + [r Act.b]}]]
    set ends [dict create]
    # Gate channels (every row) and poly (one line through all rows).
    for {set i 0} {$i < $n} {incr i} {
        set el [lindex $els $i]
        if {[dict get $el kind] ne "g"} continue
        set x [X [dict get $el col]]
        set xa [X [dict get [lindex $els [expr {$i-1}]] col]]
        set xb [X [dict get [lindex $els [expr {$i+1}]] col]]
        set w [dict get $el w]; set l [dict get $el l]
        for {set r 0} {$r < $rows} {incr r} {
            set c1 [g [expr {$y0 + $sg*$r*$pitch}]]; set c2 [g [expr {$c1 + $sg*$w}]]
            paint_um $kind [expr {$xa - $e}] $c1 [expr {$xb + $e}] $c2
        }
        # Poly: Gat.c past the far edge, to the gate contact on the channel side.
        set pcy [g [expr {$y0 - $sg*0.28}]]
        paint_um poly [g [expr {$x - $l/2.0}]] [g [expr {$c2 + $sg*[r Gat.c]}]] \
                      [g [expr {$x + $l/2.0}]] $pcy
        poly_contact $x $pcy
        # The gate's metal1 starts on its contact.
        dict set ends [dict get $el col] [g [expr {$pcy - $sg*($h + [r M1.c1])}]]
        set m [list [g [expr {$x-$h}]] [g [expr {$pcy-$h-[r M1.c1]}]] [g [expr {$x+$h}]] [g [expr {$pcy+$h+[r M1.c1]}]]]
        paint_um m1 {*}$m
    }
    # Contact columns: cuts as many as the narrower neighbouring channel
    # takes, a pad of a contact's enclosure where a channel is narrower.
    for {set i 0} {$i < $n} {incr i} {
        set el [lindex $els $i]
        if {[dict get $el kind] ne "c"} continue
        set x [X [dict get $el col]]
        set wn inf; set ww 0.0
        foreach j [list [expr {$i-1}] [expr {$i+1}]] {
            if {$j >= 0 && $j < $n} {
                set wn [expr {min($wn, [dict get [lindex $els $j] w])}]
                set ww [expr {max($ww, [dict get [lindex $els $j] w])}]
            }
        }
        set boxes {}
        for {set r 0} {$r < $rows} {incr r} {
            set yr [expr {$y0 + $sg*$r*$pitch}]
            # Narrow channels share the row edge; a pad centres on the
            # narrower channel.
            set ym [expr {$yr + $sg*$wn/2.0}]
            if {$wn < [ct_diff] - 1e-9} {
                set ym [expr {$yr + $sg*$e}]
                paint_um $kind [expr {$x-$e}] [g [expr {$ym-$e}]] [expr {$x+$e}] [g [expr {$ym+$e}]]
            }
            set span [ct_span $wn]
            set cy1 [g [expr {$ym - $span/2.0}]]
            set cy2 [g [expr {$cy1 + $span}]]
            lappend boxes [contact_col ${kind}c $x $cy1 $cy2]
        }
        set m [list [lindex $boxes 0 0] [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]] \
                    [lindex $boxes 0 2] [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]]
        paint_um m1 {*}$m
        dict set ends [dict get $el col] [expr {$N ? [lindex $m 3] : [lindex $m 1]}]
        dict set ends m1,[dict get $el col] $m
    }
    return $ends
}

# An rppd resistor (or a dummy bar) hanging below yN: top head cut just
# under yN, the body (pres, w wide, l long), the bottom head, and a metal1
# jog from the bottom contact to the return column. Returns the terminal
# end y of the top head and of the return column (both at the top).
proc cells::draw_res {e} {
    set kind [dict get $e kind]
    if {$kind eq "rf"} { return [draw_folded $e] }
    set h [h]
    set x [X [dict get $e col]]; set xr [X [dict get $e ret]]
    set w [dict get $e w]; set l [dict get $e l]
    if {$kind eq "d"} {
        # Dummy: the bar's poly outline, no resistor marker; with a net,
        # the top head's contact ties it to that supply (a floating poly
        # bar would be a node with nothing but capacitance on it).
        set hw [expr {$w/2.0}]
        set p2 [g [expr {[G yN] + [r Cnt.d]}]]
        set p1 [g [expr {$p2 - $l - 2*[res_head]}]]
        paint_um poly [expr {$x-$hw}] $p1 [expr {$x+$hw}] $p2
        if {[dict get $e top] eq ""} { return {} }
        set ct2 [G yN]; set ct1 [g [expr {$ct2 - [r Cnt.a]}]]
        paint_um pc [expr {$x-$h}] $ct1 [expr {$x+$h}] $ct2
        set mt [g [expr {$ct2 + [r M1.c1]}]]
        paint_um m1 [expr {$x-$h}] [g [expr {$ct1 - [r M1.c1]}]] [expr {$x+$h}] $mt
        return $mt
    }
    lassign [draw_bar $x $w $l] mt y1 y2
    # Bottom: metal1 across to the return column, up to the top.
    paint_um m1 [expr {min($x,$xr)-$h}] $y1 [expr {max($x,$xr)+$h}] $y2
    paint_um m1 [expr {$xr-$h}] $y1 [expr {$xr+$h}] $mt
    return [list $mt $mt]
}

# Draw a placed row set (N and P elements) with its stubs. nettrack: dict
# net -> list of track indices the net's terminals reach (a local and/or a
# global track); first: dict net -> the one terminal column that reaches the
# global track when the net has both. Returns a dict of per-net stub boxes
# (for labels).
proc cells::draw_rows {placed nettrack} {
    set h [h]
    # Depth of the row's tap columns: the deepest element of this row set.
    set depth [dict create N 0.0 P 0.0]
    foreach e $placed { dict set depth [dict get $e side] [expr {max([dict get $depth [dict get $e side]], [elem_extent $e])}] }
    set ends [dict create]
    # Strips: group consecutive c/g elements of one strip.
    set strips [dict create]
    foreach e $placed {
        if {[dict get $e kind] in {c g}} { dict lappend strips "[dict get $e side],[dict get $e strip]" $e }
    }
    dict for {key els} $strips {
        set side [lindex [split $key ,] 0]
        set ends [dict merge $ends [draw_strip $side $els]]
    }
    # PMOS strips of the N row: the n-well over the strip and its n-tap
    # column (NW.c round the p-diffusion, NW.e round the n-tap).
    set wells [dict create]
    foreach e $placed {
        if {[dict get $e kind] eq "wtap" || [dict exists $e ptype]} { dict lappend wells [dict get $e strip] $e }
    }
    dict for {key els} $wells {
        set cols [lmap e $els { dict get $e col }]
        set wmax 0.0
        foreach e $els { if {[dict get $e kind] eq "g"} { set wmax [expr {max($wmax, [dict get $e w])}] } }
        set e2 [expr {[h] + [r Cnt.c]}]
        # The n-tap at least Act.d in area (a narrow PMOS's tap is short).
        set wmax [expr {max($wmax, [gup [expr {0.122 / (2.0*$e2) + 0.01}]])}]
        set x1 [g [expr {[X [tcl::mathfunc::min {*}$cols]] - $e2 - [r NW.c]}]]
        set x2 [g [expr {[X [tcl::mathfunc::max {*}$cols]] + $e2 + [r NW.c]}]]
        paint_um nwell $x1 [g [expr {[G yN] - $wmax - [r NW.c]}]] $x2 [g [expr {[G yN] + [r NW.c]}]]
        foreach e $els {
            if {[dict get $e kind] ne "wtap"} continue
            set x [X [dict get $e col]]
            set y1 [g [expr {[G yN] - $wmax}]]
            paint_um ntap [expr {$x-$e2}] $y1 [expr {$x+$e2}] [G yN]
            set n [ct_n [expr {$wmax - 2*[r Cnt.c]}]]
            set len [ct_span_n $n]
            set c1 [centred_g $y1 [G yN] $len]
            set m [contact_col ntapc $x $c1 [g [expr {$c1 + $len}]]]
            dict set ends [dict get $e col] [lindex $m 3]
            dict set ends m1,[dict get $e col] $m
        }
    }
    set stubs [dict create]
    foreach e $placed {
        set side [dict get $e side]
        set N [expr {$side eq "N"}]
        switch -- [dict get $e kind] {
            r - rf {
                lassign [draw_res $e] et er
                dict lappend stubs [dict get $e top] [stub [dict get $e col] $et [dict get $e top] $N $nettrack]
                dict lappend stubs [dict get $e bot] [stub [dict get $e ret] $er [dict get $e bot] $N $nettrack]
            }
            d {
                set et [draw_res $e]
                if {[dict get $e top] ne ""} {
                    dict lappend stubs [dict get $e top] [stub [dict get $e col] $et [dict get $e top] $N $nettrack]
                }
            }
            tap { draw_tap_col $side [X [dict get $e col]] $depth }
            wtap {
                set col [dict get $e col]
                dict lappend stubs vdd [stub $col [dict get $ends $col] vdd 1 $nettrack]
            }
            feed {
                # vdd from the rail down to the channel.
                set x [X [dict get $e col]]
                set top [g [expr {[G nt2] - 0.2}]]
                dict lappend stubs [dict get $e net] [stub [dict get $e col] $top [dict get $e net] 0 $nettrack]
            }
            c - g {
                set col [dict get $e col]; set net [dict get $e net]
                set y [dict get $ends $col]
                set x [X $col]
                if {[dict get $e kind] eq "c" && (($N && $net eq "vss") || (!$N && $net eq "vdd"))} {
                    # Supply contact: metal1 straight to its rail.
                    set m [dict get $ends m1,$col]
                    if {$N} {
                        paint_um m1 [expr {$x-$h}] [g [expr {[G y0] + 0.2}]] [expr {$x+$h}] [lindex $m 3]
                    } else {
                        paint_um m1 [expr {$x-$h}] [lindex $m 1] [expr {$x+$h}] [g [expr {[G nt2] - 0.2}]]
                    }
                    continue
                }
                if {[dict get $e kind] eq "g" && $net in {vss vdd}} { error "cells: a gate on $net" }
                set b [stub $col $y $net $N $nettrack]
                if {$b eq "" && [dict get $e kind] eq "c"} {
                    # No track (a node inside the strip): metal1 long enough
                    # for M1.d.
                    set m [dict get $ends m1,$col]
                    set len [expr {[r M1.d] / [r Cnt.a] + 0.02}]
                    if {[lindex $m 3] - [lindex $m 1] < $len} {
                        set b [list [lindex $m 0] [g [expr {$N ? [lindex $m 3] - $len : [lindex $m 1]}]] \
                                    [lindex $m 2] [g [expr {$N ? [lindex $m 3] : [lindex $m 1] + $len}]]]
                        set b [list [lindex $b 0] [g [expr {floor([lindex $b 1]/0.005)*0.005}]] [lindex $b 2] [gup [lindex $b 3]]]
                        paint_um m1 {*}$b
                    } else { set b $m }
                }
                dict lappend stubs $net $b
            }
        }
    }
    return $stubs
}

# A metal1 stub at column col from y0 (the terminal's metal1 end) through
# the channel to the farthest track of its net, a via1 on each. N stubs go
# up, P stubs down. A net with no track (one terminal) gets no stub.
# Returns the stub's metal1 box (or {}).
proc cells::stub {col y0 net N nettrack} {
    if {![dict exists $nettrack $net]} { return {} }
    set tl [dict get $nettrack $net]
    if {![llength $tl]} { return {} }
    set x [X $col]; set h [h]
    set ys [lmap i $tl { track_y $i }]
    set v [expr {[via]/2.0 + [r V1.c1] - [r M2.c]}]
    variable reach
    set ry $ys
    if {[dict exists $reach $net]} { lappend ry {*}[lmap i [dict get $reach $net] { track_y $i }] }
    set far [expr {$N ? [tcl::mathfunc::max {*}$ry] + $v : [tcl::mathfunc::min {*}$ry] - $v}]
    set b [list [g [expr {$x-$h}]] [g [expr {min($y0,$far)}]] [g [expr {$x+$h}]] [g [expr {max($y0,$far)}]]]
    paint_um m1 {*}$b
    foreach y $ys { via1_at $x $y }
    return $b
}

# A tap column at x: p-tap from the vss rail up to the N row's deepest
# element's level... up to 0.5 under yN (N), or n-tap from 0.5 over yP up
# into the vdd rail (P); contacts and metal1 along it.
proc cells::draw_tap_col {side x depth} {
    set h [h]; set e [expr {$h + [r Cnt.c]}]
    if {$side eq "N"} {
        set y1 [G y0]; set y2 [g [expr {[G yN] - 0.5}]]
        set kind ptap
    } else {
        set y1 [g [expr {[G yP] + 0.5}]]; set y2 [G nt2]
        set kind ntap
    }
    paint_um $kind [expr {$x-$e}] $y1 [expr {$x+$e}] $y2
    set c1 [g [expr {$y1 + 0.6}]]; set c2 [g [expr {$y2 - 0.6}]]
    set n [ct_n [expr {$c2 - $c1}]]
    set len [ct_span_n $n]
    contact_col ${kind}c $x $c1 [g [expr {$c1 + $len}]]
    paint_um m1 [expr {$x-$h}] [g [expr {$y1 + 0.07}]] [expr {$x+$h}] [g [expr {$y2 - 0.07}]]
}

# Rails of a band over x1..x2: the vss p-tap row (y 0..rail) and the vdd
# n-tap row with the n-well over the P row. Contacts stop 0.1 short of the
# ends, so rails of abutting cells keep Cnt.b between their cuts.
proc cells::rails {x1 x2} {
    set y0 [G y0]; set rl [G r1]
    paint_um ptap $x1 $y0 $x2 $rl
    paint_um m1 $x1 [g [expr {$y0 + 0.07}]] $x2 [g [expr {$rl - 0.07}]]
    set a [g [expr {$x1 + 0.10}]]; set n [ct_n [expr {$x2 - 0.10 - $a}]]
    set len [ct_span_n $n]
    set c [g [expr {($y0 + $rl)/2.0}]]
    contact_row ptapc $c $a [g [expr {$a + $len}]]
    paint_um ntap $x1 [G nt1] $x2 [G nt2]
    paint_um m1 $x1 [g [expr {[G nt1] + 0.07}]] $x2 [g [expr {[G nt2] - 0.07}]]
    contact_row ntapc [g [expr {([G nt1] + [G nt2])/2.0}]] $a [g [expr {$a + $len}]]
    paint_um nwell $x1 [G well1] $x2 [G well2]
}

# A label (no port) on a point of a metal box.
proc cells::label_on {name role b} {
    set x [g [expr {([lindex $b 0] + [lindex $b 2])/2.0}]]
    set y [g [expr {([lindex $b 1] + [lindex $b 3])/2.0}]]
    box_um $x $y $x $y
    label $name c [t $role]
    return [list $x $y]
}
# A port label (Magic port index i).
proc cells::port_on {name role b i} {
    set p [label_on $name $role $b]
    port make $i
    return $p
}

# The p-tap guard ring (vss) with inner box ix1 iy1 ix2 iy2 and band width
# wr: one tap type all round, contacts on all four sides, metal1 over them.
# Returns {outer inner metal1-bottom-side}.
proc cells::guard_ring {ix1 iy1 ix2 iy2 wr} {
    set h [h]
    set ox1 [g [expr {$ix1 - $wr}]]; set oy1 [g [expr {$iy1 - $wr}]]
    set ox2 [g [expr {$ix2 + $wr}]]; set oy2 [g [expr {$iy2 + $wr}]]
    paint_um ptap $ox1 $oy1 $ox2 $iy1
    paint_um ptap $ox1 $iy2 $ox2 $oy2
    paint_um ptap $ox1 $iy1 $ix1 $iy2
    paint_um ptap $ix2 $iy1 $ox2 $iy2
    set yb [g [expr {($oy1 + $iy1)/2.0}]]; set yt [g [expr {($oy2 + $iy2)/2.0}]]
    set xl [g [expr {($ox1 + $ix1)/2.0}]]; set xr [g [expr {($ox2 + $ix2)/2.0}]]
    set e [r Cnt.c]
    # Bottom and top rows run the band's length; the sides stop Cnt.b short.
    set n [ct_n [expr {$ox2 - $ox1 - 2*$e - 0.2}]]; set len [ct_span_n $n]
    set a [g [expr {($ox1 + $ox2 - $len)/2.0}]]; set a [g [expr {floor($a/0.005)*0.005}]]
    contact_row ptapc $yb $a [g [expr {$a + $len}]]
    contact_row ptapc $yt $a [g [expr {$a + $len}]]
    set s1 [g [expr {$yb + $h + [r Cnt.b]}]]; set s2 [g [expr {$yt - $h - [r Cnt.b]}]]
    set ls [ct_span_n [ct_n [expr {$s2 - $s1}]]]
    foreach xc [list $xl $xr] {
        paint_um ptapc [expr {$xc-$h}] $s1 [expr {$xc+$h}] [g [expr {$s1 + $ls}]]
    }
    set m [expr {$h + [r M1.c1]}]
    set bot [list [g [expr {$xl-$m}]] [g [expr {$yb-$m}]] [g [expr {$xr+$m}]] [g [expr {$yb+$m}]]]
    paint_um m1 {*}$bot
    paint_um m1 [g [expr {$xl-$m}]] [g [expr {$yt-$m}]] [g [expr {$xr+$m}]] [g [expr {$yt+$m}]]
    paint_um m1 [g [expr {$xl-$m}]] [g [expr {$yb-$m}]] [g [expr {$xl+$m}]] [g [expr {$yt+$m}]]
    paint_um m1 [g [expr {$xr-$m}]] [g [expr {$yb-$m}]] [g [expr {$xr+$m}]] [g [expr {$yt+$m}]]
    return [list [list $ox1 $oy1 $ox2 $oy2] [list $ix1 $iy1 $ix2 $iy2] $bot [list $xl $xr $yb $yt $m]]
}

# A via2 (metal2 to metal3) at (x, y) on a horizontal metal2 track and a
# vertical metal3 trunk (Magic's via2 includes the metal3 enclosure).
proc cells::via2_at {x y} {
    set v [expr {[via]/2.0}]
    paint_um via2 [expr {$x-$v}] [expr {$y-$v}] [expr {$x+$v}] [expr {$y+$v}]
    paint_um m2 [expr {$x-$v-0.045}] [expr {$y-$v}] [expr {$x+$v+0.045}] [expr {$y+$v}]
}
# A metal3 trunk at x between two tracks (y1, y2), a via2 on each.
proc cells::trunk {x y1 y2} {
    set v [expr {[via]/2.0}]
    via2_at $x $y1; via2_at $x $y2
    paint_um m3 [expr {$x-$v}] [g [expr {min($y1,$y2) - $v - 0.045}]] [expr {$x+$v}] [g [expr {max($y1,$y2) + $v + 0.045}]]
}

# One rppd bar hanging below yN at x: top head (cut just under yN), body,
# bottom head; metal1 over both cuts. Returns {top-metal1-end bottom-cut-y1
# bottom-cut-y2}.
proc cells::draw_bar {x w l} {
    set h [h]; set hw [expr {$w/2.0}]
    set ct2 [G yN]; set ct1 [g [expr {$ct2 - [r Cnt.a]}]]
    set b2 [g [expr {$ct1 - 0.20}]]; set b1 [g [expr {$b2 - $l}]]
    set cb2 [g [expr {$b1 - 0.20}]]; set cb1 [g [expr {$cb2 - [r Cnt.a]}]]
    set p2 [g [expr {$ct2 + [r Cnt.d]}]]; set p1 [g [expr {$cb1 - [r Cnt.d]}]]
    paint_um poly [expr {$x-$hw}] $b2 [expr {$x+$hw}] $p2
    paint_um poly [expr {$x-$hw}] $p1 [expr {$x+$hw}] $b1
    paint_um pres [expr {$x-$hw}] $b1 [expr {$x+$hw}] $b2
    paint_um pc [expr {$x-$h}] $ct1 [expr {$x+$h}] $ct2
    paint_um pc [expr {$x-$h}] $cb1 [expr {$x+$h}] $cb2
    set mt [g [expr {$ct2 + [r M1.c1]}]]
    paint_um m1 [expr {$x-$h}] [g [expr {$ct1 - [r M1.c1]}]] [expr {$x+$h}] $mt
    return [list $mt [g [expr {$cb1 - [r M1.c1]}]] [g [expr {$cb2 + [r M1.c1]}]]]
}
# A folded resistor: two bars of l/2, their bottom heads joined in metal1.
proc cells::draw_folded {e} {
    set h [h]
    set x [X [dict get $e col]]; set x2 [X [dict get $e ret]]
    set l [g [expr {[dict get $e l]/2.0}]]
    lassign [draw_bar $x [dict get $e w] $l] mt y1 y2
    draw_bar $x2 [dict get $e w] $l
    paint_um m1 [expr {$x-$h}] $y1 [expr {$x2+$h}] $y2
    return [list $mt $mt]
}

# Start of a run of length len centred between a and b, on the grid.
proc cells::centred_g {a b len} {
    g [expr {$a + floor(($b - $a - $len) / 2.0 / 0.005 + 1e-6) * 0.005}]
}

# ---- strips as element lists (for place_row) --------------------------------

# A strip's mirror image (a {rows n} element stays first).
proc cells::mirror_strip {st} {
    set els [lrange $st 1 end]
    set head {}
    if {[lindex $els 0 0] eq "rows"} { set head [list [lindex $els 0]]; set els [lrange $els 1 end] }
    concat s $head [lreverse $els]
}
# m fingers of one device (gate net `gate`, W w, L l a finger), the
# contacts between them alternating b, a, b, ... after the contact before
# the first finger (not included): elements to splice into a strip.
proc cells::fingers {dev gate w l m a b} {
    set out {}
    for {set i 0} {$i < $m} {incr i} {
        lappend out [list g $dev $gate $w $l] [list c [expr {$i % 2 ? $a : $b}]]
    }
    return $out
}
# A common-centroid strip of two devices A and B of nf units each (nf a
# multiple of 4): gates A^(nf/2) B^nf A^(nf/2), the source s shared, each
# drain contact between two units of one device, so both drains have the
# same number of contacts and the strip is mirror-symmetric about its
# centre contact (a source). A = {dev gate drain}, likewise B. For a pair
# drawn as units (the schematic's m): a C-DAC's switch pairs, a matched
# mirror; this comparator's pairs are single devices (one gate each).
proc cells::cc_strip {A B s w l nf} {
    if {$nf % 4} { error "cells: cc_strip wants units in fours, not $nf" }
    set gates [concat [lrepeat [expr {$nf/2}] $A] [lrepeat $nf $B] [lrepeat [expr {$nf/2}] $A]]
    set out [list s [list c $s]]
    set last $s
    foreach d $gates {
        lassign $d dev gate drain
        lappend out [list g $dev $gate $w $l]
        set last [expr {$last eq $s ? $drain : $s}]
        lappend out [list c $last]
    }
    return $out
}
