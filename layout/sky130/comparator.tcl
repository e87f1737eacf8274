# layout/sky130/comparator.tcl -- the comparator (three preamplifiers, its
# StrongARM latch clatch with the capped tail, the 5-bit offset-binary
# trim, the SR latch and the clock generator) drawn flat in Magic for
# SKY130 from the procs of cells.tcl (sourced by flow/layout.tcl inside a
# Magic session, kit loaded; layout::draw paints the edit cell
# `comparator` and returns the anchors dict).
#
# Sizes: every device's {W L m} is in the table layout::sizes below, keyed
# by the LVS instance path (clatch.M0b, trim.Cp4, MB ...); the row procs
# read only that table (never the schematic), so a new sizing is an edit
# of the table and LVS still compares two independent descriptions.
#
# Floorplan, bottom to top (rows of cells.tcl, a routing channel between
# each two rows and above and below them all):
#   guard ring, bottom side (p-tap, vss; joined to the vss track above it)
#   T        the tail's current cap M0b alone, on the latch's axis: its
#            160 fingers of 2/0.5 um in segments of 20 between tap columns.
#   N0, P0   bottom band, under the latch: the SR latch on the latch's
#            axis, mirror-symmetric (the rn half left, the sn half right;
#            from the axis out the second inverters J, whose outputs cross
#            to the other half's pull-up, the output drivers N, the
#            keepers K); right of it, 20 um on (clear of the SR latch's
#            pairs' risers, which keep 1.5 um from other risers), the
#            clock generator: from the left the latch clock's driver I4
#            (lclk rises to the latch), the NAND, the delay node's devices
#            side by side (I3, Cd, Ns; Pc over Ns), the bias device Nc, and
#            I2, I1 at the right end (clkb and clkbuf rise to the
#            preamplifiers). In rows as short as its devices (the upper
#            band's are 9 to 11 um tall for the preamplifiers), its gate
#            stubs and risers are short: extracted, rc 5.8 fF, dclk 6.5,
#            lclkb 7.4, lclk 16.5 (against 8.9, 10.1, 13.8, 21.2 beside
#            preamp3). The bias line's riser stands 20 um left of the SR
#            latch, clear of the latch's channels (Nc's gate reaches it
#            along channel 2).
#   N1, P1   lower band: trim, lp side | latch | trim, ln side. The latch
#            mirror-symmetric about its axis (the clock switch M0's two
#            halves), the SR latch's input inverters IC (gate ln) and ID
#            (gate lp) at its ends, its p row padded on the axis so that
#            IC, M3/M5 and their mirror images stand column over column.
#            Each trim half from the outside in: (lp side only) the
#            inverters E4..E0, the drivers D4..D0 (NMOS under PMOS), the
#            capacitor banks C4..C0 (m fingers each, gate on lp or ln;
#            a tap column between C4 and C3) and the centring device next
#            to the latch (Cf on lp, s/d on
#            vss; Cg on ln, s/d on vdd): the banks mirror images about the
#            latch's axis and only they and the latch lie under lp/ln.
#   N2, P2, R   upper band: preamp1 | preamp2 | preamp3. Each
#            preamplifier mirror-symmetric about its own axis: the reset
#            switch M6 on the axis between the input pair M1/M2, the tail
#            M0 (m fingers) and M5 outside; the loads M3/M4 either side of
#            the reset switch M7; the resistors in one row, R3 on the axis,
#            the common-mode pair R1/R2 (folded in two) and the loads R6/R7
#            mirrored, a poly dummy of the loads' size at each end.
#   guard ring, top side
# The lower and bottom bands stand under preamp3, their axis on its axis:
# o3p/o3n drop straight into the latch, the latch clock rises from the
# clock generator below the trim's ln half, snb/rnb drop from IC/ID to the
# SR latch (12 to 13 fF of wiring each, against 37/29 with the SR latch at
# the end of the trim), and ts from M0 to M0b. The stages alternate in orientation
# (preamp2 and the latch mirrored), so each stage's outp side feeds the
# next stage's inp side. Differential pairs get risers placed together
# at equal track lengths, clear of other nets' risers, and tracks side by
# side (cells::place_risers, cells::assign_tracks); other nets' risers
# where their tracks are shortest. A few tracks are extended to even the
# pairs (see cells::track_extend in layout::draw), and in the channels
# where a pair's two tracks cannot be mirror images a quiet track stands
# between them and what switches (cells::track_above in layout::draw):
# extracted, o1, o2, o3, lp/ln, xn/xp agree within 1 %, sa/sb within
# about 2 %.
# Flat: one cell, so the pins and the net labels sit on paint of the top
# cell. Pins (ports) on each pin net's met2 track; every other net is
# labelled too: the top level's by name (o1p ... lclk), a schematic cell's
# internal net as <cell prefix>.<its schematic name> (p1.tail, l.xn, l.ts,
# t.cp0, s.snb, c.rc ...), which flow/pex.tcl reads as that cell's net.

source [file join [file dirname [info script]] cells.tcl]

namespace eval layout {
    variable anchors
    # ---- every device size, in one table --------------------------------
    # LVS instance path (schematic cell . device; MB is the top cell's) ->
    # {W L m} in um. The row procs below read nothing else: a new sizing
    # is an edit of this table only. Nothing here is read from the
    # schematic, so LVS still catches a schematic that differs from it.
    # A resistor's W picks its res_xhigh_po model (0.35, 0.69, 1.41 um).
    variable sizes {
        MB          {4 1 1}
        preamp1.M1  {5 1 8}      preamp1.M2  {5 1 8}      preamp1.M0  {4 1 16}
        preamp1.M3  {5 1 8}      preamp1.M4  {5 1 8}      preamp1.M5  {4 1 1}
        preamp1.M6  {1 0.15 3}   preamp1.M7  {2 0.15 3}
        preamp1.R1  {0.69 7 1}   preamp1.R2  {0.69 7 1}   preamp1.R3  {0.35 5.2 1}
        preamp1.R6  {1.41 20 1}  preamp1.R7  {1.41 20 1}
        preamp2.M1  {8 0.5 1}    preamp2.M2  {8 0.5 1}    preamp2.M0  {4 1 8}
        preamp2.M3  {10 1 1}     preamp2.M4  {10 1 1}     preamp2.M5  {4 1 2}
        preamp2.M6  {1 0.15 1}   preamp2.M7  {2 0.15 1}
        preamp2.R1  {0.69 24 1}  preamp2.R2  {0.69 24 1}  preamp2.R3  {0.35 11 1}
        preamp2.R4  {1.41 2.0 1} preamp2.R5  {1.41 2.0 1}
        preamp2.R6  {1.41 20 1}  preamp2.R7  {1.41 20 1}
        preamp3.M1  {8 0.5 1}    preamp3.M2  {8 0.5 1}    preamp3.M0  {4 1 8}
        preamp3.M3  {10 1 1}     preamp3.M4  {10 1 1}     preamp3.M5  {4 1 2}
        preamp3.M6  {1 0.15 1}   preamp3.M7  {2 0.15 1}
        preamp3.R1  {0.69 17 1}  preamp3.R2  {0.69 17 1}  preamp3.R3  {0.35 11 1}
        preamp3.R4  {1.41 2.0 1} preamp3.R5  {1.41 2.0 1}
        preamp3.R6  {1.41 20 1}  preamp3.R7  {1.41 20 1}
        clatch.M0   {1.5 0.15 12} clatch.M0b  {2 0.5 160}
        clatch.M1   {3 0.15 2}   clatch.M2   {3 0.15 2}
        clatch.M3   {2 0.15 3}   clatch.M4   {2 0.15 3}
        clatch.M5   {0.84 0.15 3} clatch.M6  {0.84 0.15 3}
        clatch.M7   {0.84 0.15 1} clatch.M8  {0.84 0.15 1}
        clatch.M9   {0.42 0.15 1} clatch.M10 {0.42 0.15 1}
        trim.E0n {0.64 0.15 1} trim.E1n {0.64 0.15 1} trim.E2n {0.64 0.15 1} trim.E3n {0.64 0.15 1} trim.E4n {0.64 0.15 1}
        trim.E0p {0.84 0.15 1} trim.E1p {0.84 0.15 1} trim.E2p {0.84 0.15 1} trim.E3p {0.84 0.15 1} trim.E4p {0.84 0.15 1}
        trim.Dn0n {0.42 0.15 1} trim.Dn1n {0.42 0.15 2} trim.Dn2n {0.42 0.15 4} trim.Dn3n {0.42 0.15 8} trim.Dn4n {0.42 0.15 16}
        trim.Dn0p {0.42 0.15 1} trim.Dn1p {0.42 0.15 2} trim.Dn2p {0.42 0.15 4} trim.Dn3p {0.42 0.15 8} trim.Dn4p {0.42 0.15 16}
        trim.Dp0n {0.42 0.15 1} trim.Dp1n {0.42 0.15 2} trim.Dp2n {0.42 0.15 4} trim.Dp3n {0.42 0.15 8} trim.Dp4n {0.42 0.15 16}
        trim.Dp0p {0.42 0.15 1} trim.Dp1p {0.42 0.15 2} trim.Dp2p {0.42 0.15 4} trim.Dp3p {0.42 0.15 8} trim.Dp4p {0.42 0.15 16}
        trim.Cn0 {0.42 0.6 1} trim.Cn1 {0.42 0.6 2} trim.Cn2 {0.42 0.6 4} trim.Cn3 {0.42 0.6 8} trim.Cn4 {0.43 0.6 16}
        trim.Cp0 {0.42 0.6 1} trim.Cp1 {0.42 0.6 2} trim.Cp2 {0.42 0.6 4} trim.Cp3 {0.42 0.6 8} trim.Cp4 {0.43 0.6 16}
        trim.Cf  {0.42 0.6 1}     trim.Cg  {0.42 0.6 1}
        srlatch.ICn {0.42 0.15 1} srlatch.ICp {5 0.15 1}
        srlatch.IDn {0.42 0.15 1} srlatch.IDp {5 0.15 1}
        srlatch.JCn {2 0.15 1}   srlatch.JCp {1.26 0.15 1}
        srlatch.JDn {2 0.15 1}   srlatch.JDp {1.26 0.15 1}
        srlatch.NAn {2 0.15 2}   srlatch.NAp {3 0.15 2}
        srlatch.NBn {2 0.15 2}   srlatch.NBp {3 0.15 2}
        srlatch.KAn {0.42 0.15 1} srlatch.KAp {0.55 0.15 1}
        srlatch.KBn {0.42 0.15 1} srlatch.KBp {0.55 0.15 1}
        clkgen.I1n  {0.84 0.15 4} clkgen.I1p {1.68 0.15 4}
        clkgen.I2n  {0.84 0.15 6} clkgen.I2p {1.68 0.15 6}
        clkgen.Pc   {0.84 0.15 1} clkgen.Ns  {0.5 0.8 1}
        clkgen.Nc   {4 1 7}      clkgen.Cd   {2.6 1 1}
        clkgen.I3n  {0.64 0.15 2} clkgen.I3p {1.26 0.15 2}
        clkgen.N1na {0.84 0.15 3} clkgen.N1nb {0.84 0.15 3}
        clkgen.N1pa {1.68 0.15 1} clkgen.N1pb {1.68 0.15 1}
        clkgen.I4n  {1 0.15 6}   clkgen.I4p  {2 0.15 6}
    }
}

# ---- size table access ------------------------------------------------------
proc layout::size {key} {
    variable sizes
    if {![dict exists $sizes $key]} { error "layout: no size for $key" }
    return [dict get $sizes $key]
}
proc layout::m_of {key} { lindex [size $key] 2 }
# A MOS row item of a table device: {mos name kind W L left gate right nf};
# nf (fingers drawn here, each of the table's W) defaults to its m.
proc layout::dev {key name kind left gate right {nf {}}} {
    lassign [size $key] w l m
    if {$nf eq ""} { set nf $m }
    list mos $name $kind $w $l $left $gate $right $nf
}
# The two halves of a finger count (the larger first).
proc layout::halves {m} { list [expr {($m + 1)/2}] [expr {$m/2}] }
# An empty column as wide as a table device drawn with nf fingers.
proc layout::gap_of {key {nf {}}} {
    lassign [size $key] w l m
    if {$nf eq ""} { set nf $m }
    list gap [cells::mos_width $l $nf]
}

# ---- the schematic cells as rows of items --------------------------------------
# Row items (cells.tcl): {mos name kind W L left gate right ?m?}, {tap},
# {res name W L bottom-net top-net ?segments?}, {dummy W L}, {gap width}.
# Sizes from layout::sizes; an m>1 line is drawn as m fingers of its W.

# Mirror a half row: reverse the order, swap the columns of each MOS with
# an odd finger count (one of an even count is its own mirror image).
proc layout::mirror {items} {
    set out {}
    foreach it [lreverse $items] {
        set nf [expr {[llength $it] > 8 ? [lindex $it 8] : 1}]
        if {[lindex $it 0] eq "mos" && $nf % 2} {
            set it [lreplace $it 5 7 [lindex $it 7] [lindex $it 6] [lindex $it 5]]
        }
        lappend out $it
    }
    return $out
}
# The mirror image of a half row with its nets and names renamed (map:
# old -> new, both ways given), for the other side of a symmetric group.
proc layout::mirror_as {items map} {
    set out {}
    foreach it [mirror $items] {
        if {[lindex $it 0] eq "mos"} {
            foreach i {1 5 6 7} {
                set v [lindex $it $i]
                if {[dict exists $map $v]} { set it [lreplace $it $i $i [dict get $map $v]] }
            }
        }
        lappend out $it
    }
    return $out
}

# A preamplifier (preamp1/2/3): prefix, schematic cell, input and output
# nets. Left half carries outn (M1 drains outn), right half outp.
proc layout::preamp {pfx cell inp inn outp outn} {
    set deg [dict exists $layout::sizes $cell.R4]
    set mb [expr {$cell eq "preamp1"}]
    set t $pfx.tail; set cm $pfx.cm
    if {$deg} {
        # Degenerated pair (preamp2/3): sources sa/sb, tail resistors R4/R5.
        set sa $pfx.sa; set sb $pfx.sb
    } else { set sa $t; set sb $t }
    set m1 [m_of $cell.M1]; set m3 [m_of $cell.M3]
    # n row: the reset switch M6 on the axis between the input pair (its
    # drains outn | outp face it); the tail M0's m fingers in two halves
    # either side of the pair (vss at their ends); outside them the
    # common-mode source M5 and, in preamp1, the bias diode MB it mirrors
    # (elsewhere an empty column of M5's width keeps the row symmetric).
    # Tap columns either side of M6 too: the middle of a wide preamplifier
    # is otherwise over 15 um from a tap (LU.2).
    lassign [halves [m_of $cell.M0]] h0a h0b
    set m5 [dev $cell.M5 $pfx.M5 n $cm ibias vss]
    lassign [size $cell.M5] - l5 mm5
    if {$mb} {
        set left [list [dev MB MB n vss ibias ibias]]
        # MB's fingers are fewer than M5's: a gap makes up the rest.
        lassign [size MB] - lb mmb
        set extra [expr {[cells::mos_width $l5 $mm5] - [cells::mos_width $lb $mmb] - [cells::item_gap n]}]
        if {$extra > 0} { lappend left [list gap [cells::g $extra]] }
    } else { set left [list [gap_of $cell.M5]] }
    set n [list {tap} {*}$left [dev $cell.M0 $pfx.M0 n vss ibias $t $h0a] \
               [dev $cell.M1 $pfx.M1 n $sa $inp $outn] {tap} \
               [dev $cell.M6 $pfx.M6 n $outn clkb $outp] {tap} \
               [dev $cell.M2 $pfx.M2 n {*}[expr {$m1 % 2 ? [list $outp $inn $sb] : [list $sb $inn $outp]}]] \
               [dev $cell.M0 $pfx.M0 n vss ibias $t $h0b] $m5 {tap}]
    set p [list {tap} [dev $cell.M3 $pfx.M3 p vdd $cm $outn] \
               [dev $cell.M7 $pfx.M7 p $outn clkbuf $outp] \
               [dev $cell.M4 $pfx.M4 p {*}[expr {$m3 % 2 ? [list $outp $cm vdd] : [list vdd $cm $outp]}]] {tap}]
    # Resistors: loads R7/R6 outside, common-mode R2/R1, R3 on the axis;
    # R5/R4 (tail degeneration) between when present. Bottom terminals face
    # the outputs' channel. The common-mode resistors are folded in two, so
    # the row is as tall as the loads. A poly dummy of the loads' size at
    # each end.
    lassign [size $cell.R7] w7 l7; lassign [size $cell.R6] w6 l6
    lassign [size $cell.R2] w2 l2; lassign [size $cell.R1] w1 l1
    lassign [size $cell.R3] w3 l3
    set left [list [list dummy $w7 $l7] [list res $pfx.R7 $w7 $l7 $outn vdd] [list res $pfx.R2 $w2 $l2 $outn $cm 2]]
    set right [list [list res $pfx.R1 $w1 $l1 $cm $outp 2] [list res $pfx.R6 $w6 $l6 $outp vdd] [list dummy $w6 $l6]]
    if {$deg} {
        lassign [size $cell.R5] w5 l5r; lassign [size $cell.R4] w4 l4r
        lappend left [list res $pfx.R5 $w5 $l5r $sb $t]
        set right [linsert $right 0 [list res $pfx.R4 $w4 $l4r $sa $t]]
    }
    # R3 (outn to outp) on the axis, folded in two so that both its ends
    # face the outputs' channel: outn's half on the left, outp's on the right.
    set r [concat $left [list [list res $pfx.R3 $w3 $l3 $outn $outp 2]] $right]
    return [list $n $p $r]
}

# The comparator's own StrongARM latch clatch (outp = lp, outn = ln) with
# the SR latch's input inverters IC (gate ln -> snb) and ID (gate lp ->
# rnb) at its two ends, each on its own node's side, mirror-symmetric
# about its axis (the two halves of the clock switch M0). Drawn here with
# the ln side on the left (layout::draw mirrors it). The current cap M0b
# is in a row of its own under the SR latch (layout::tailcap): its 160
# units of 2 um would make this row many times as wide and push the trim
# capacitors away from lp and ln.
proc layout::latch {} {
    lassign [halves [m_of clatch.M0]] h0a h0b
    # n row, ln side: IC, M3, M1, half of M0; the lp side its mirror image.
    set nl [list {tap} [dev srlatch.ICn s.ICn n vss ln s.snb] \
                [dev clatch.M3 l.M3 n ln lp l.xn] [dev clatch.M1 l.M1 n l.xn o3p l.tail] \
                [dev clatch.M0 l.M0 n l.ts lclk l.tail $h0a]]
    set map {ln lp lp ln l.xn l.xp l.xp l.xn o3p o3n o3n o3p s.snb s.rnb s.rnb s.snb
             s.ICn s.IDn l.M3 l.M4 l.M1 l.M2 s.ICp s.IDp l.M5 l.M6 l.M9 l.M10 l.M7 l.M8}
    set nr [mirror_as [lrange $nl 0 end-1] $map]
    set n [concat $nl [mirror [list [dev clatch.M0 l.M0 n l.ts lclk l.tail $h0b]]] $nr]
    # p row over the n row: M5/M6 over M3/M4 (the same gate nets), the
    # clock devices M9/M7 | M8/M10 over the input pair and the tail.
    # The middle of the narrower row (the n row's input pair and tail, the
    # p row's clock devices) padded by a gap on the axis, so that IC, M3/M5
    # and their mirror images stand column over column: their gate stubs
    # then face the same net (lp or ln) across the channel, and the
    # latch nodes' tracks need no second track there.
    set pl [list {tap} [dev srlatch.ICp s.ICp p vdd ln s.snb] \
                [dev clatch.M5 l.M5 p vdd lp ln] [dev clatch.M9 l.M9 p vdd lclk l.xn] \
                [dev clatch.M7 l.M7 p vdd lclk ln]]
    set pmid [concat [lrange $pl 3 end] [mirror_as [lrange $pl 3 end] $map]]
    set nmid [lrange $n 3 end-3]
    set d [expr {[cells::group_width n $nmid] - [cells::group_width p $pmid] - [cells::item_gap n]}]
    set p [concat $pl [expr {$d > 0 ? [list [list gap [cells::g $d]]] : {}}] [mirror_as $pl $map]]
    if {$d < 0} {
        set d [expr {-$d - 2*[cells::item_gap n]}]
        set n [concat [lrange $n 0 4] [list [list gap [cells::g [expr {max(0.0, $d)}]]]] [lrange $n 5 end]]
    }
    return [list $n $p]
}

# The latch tail's current cap M0b (gate nb = ibias, between ts and vss):
# a row of its own under the SR latch, its m fingers in segments of 20
# between tap columns (a segment is then at most 8 um from a tap, LU.2).
# Even segments end on vss at both ends, beside the taps.
proc layout::tailcap {} {
    set m [m_of clatch.M0b]
    set row {{tap}}
    while {$m > 0} {
        set nf [expr {min(20, $m)}]
        lappend row [dev clatch.M0b l.M0b n vss ibias l.ts $nf] {tap}
        incr m -$nf
    }
    return $row
}

# The SR latch without its input inverters (they are at the latch):
# mirror-symmetric, the rn half (JD, NB, KB: dout) left, the sn half
# (JC, NA, KA: doutb) right, under the latch's ID and IC ends. From the
# axis out: the second inverters J (snb -> snbb, its output drives the
# other half's pull-up, across the axis), the output drivers N, the
# keepers K (gates on the other output).
proc layout::srlatch {} {
    set map {s.rnb s.snb s.snb s.rnb s.rnbb s.snbb s.snbb s.rnbb dout doutb doutb dout
             s.JDn s.JCn s.NBn s.NAn s.KBn s.KAn s.JDp s.JCp s.NBp s.NAp s.KBp s.KAp}
    set nl [list {tap} [dev srlatch.KBn s.KBn n vss doutb dout] [dev srlatch.NBn s.NBn n vss s.rnb dout] \
                [dev srlatch.JDn s.JDn n vss s.rnb s.rnbb]]
    set pl [list {tap} [dev srlatch.KBp s.KBp p vdd doutb dout] [dev srlatch.NBp s.NBp p vdd s.snbb dout] \
                [dev srlatch.JDp s.JDp p vdd s.rnb s.rnbb]]
    set n [concat $nl [list {tap}] [mirror_as $nl $map]]
    set p [concat $pl [list {tap}] [mirror_as $pl $map]]
    return [list $n $p]
}

# One side of the trim (s = p: lp side, drivers fed by tb_k; s = n: ln
# side, fed by t_k), from the outside in: the drivers D_k (bit 4 first;
# n row NMOS, p row PMOS over it), then the capacitor banks C_k (bit 4
# outermost), and the centring device next to the latch (Cf on lp, s/d on
# vss; Cg on ln, s/d on vdd). The p side has the inverters E_k (t_k ->
# tb_k) at its outer end. Tap columns: no diffusion over 15 um from one.
proc layout::trim_half {s} {
    set out [expr {$s eq "p" ? "lp" : "ln"}]
    set S [string toupper $s]
    set n {tap}; set p {tap}; set caps {}; set pgap {}
    if {$s eq "p"} {
        foreach k {4 3 2 1 0} {
            lappend n [dev trim.E${k}n t.E${k}n n vss trim$k t.tb$k]
            lappend p [dev trim.E${k}p t.E${k}p p vdd trim$k t.tb$k]
        }
        lappend n {tap}; lappend p {tap}
    }
    set w 0.0
    foreach k {4 3 2 1 0} {
        set gin [expr {$s eq "p" ? "t.tb$k" : "trim$k"}]
        set c t.c$s$k
        set dn [dev trim.D$s${k}n t.D$s${k}n n vss $gin $c]
        set dp [dev trim.D$s${k}p t.D$s${k}p p vdd $gin $c]
        # A tap column before a driver that would end over 12 um from the
        # last one.
        set dw [cells::item_width $dn]
        if {$w + $dw > 12.0} { lappend n {tap}; lappend p {tap}; set w 0.0 }
        set w [expr {$w + $dw + 0.35}]
        lappend n $dn; lappend p $dp
        set cap [dev trim.C$s$k t.C$s$k n $c $out $c]
        lappend caps $cap
        lappend pgap [list gap [cells::item_width $cap]]
        # A tap column after the largest bank: the banks of 0.6 um gates
        # are 28 um long, over 15 um from the taps at their two ends.
        if {$k == 4} { lappend caps {tap}; lappend pgap [list gap [cells::tap_width]] }
    }
    lappend n {tap}; lappend p {tap}
    if {$s eq "p"} {
        lappend caps [dev trim.Cf t.Cf n vss lp vss]
        lappend pgap [gap_of trim.Cf]
    } else {
        lappend caps [dev trim.Cg t.Cg n vdd ln vdd]
        lappend pgap [gap_of trim.Cg]
    }
    return [list [concat $n $caps] [concat $p $pgap]]
}

# The clock generator: clk -> I1 -> clkb -> I2 -> clkbuf; clkbuf low
# precharges rc (Pc), high lets the capped current of Nc (gate nb) through
# Ns discharge rc and Cd; I3 makes dclk, N1 (NAND of clkbuf, dclk) and I4
# the latch clock lclk. Drawn in the bottom band right of the SR latch,
# so that its internal nets stay among its own devices: from the left
# (the latch's side) the latch clock's driver I4, the NAND, the delay
# node rc's devices side by side (I3's gate, Cd, Ns and Pc's drains: its
# wiring adds to Cd and lengthens the delay), the bias device Nc beside
# Ns (their joint dx), then I2 and I1 at the right end, whence clkb and
# clkbuf rise to the three preamplifiers' reset switches.
proc layout::clkgen {} {
    set n [list {tap} [dev clkgen.I4n c.I4n n vss c.lclkb lclk] \
               [dev clkgen.N1na c.N1na n c.lclkb clkbuf c.N1x] [dev clkgen.N1nb c.N1nb n c.N1x c.dclk vss] \
               [dev clkgen.I3n c.I3n n c.dclk c.rc vss] [dev clkgen.Cd c.Cd n vss c.rc vss] \
               [dev clkgen.Ns c.Ns n c.rc clkbuf c.dx] [dev clkgen.Nc c.Nc n c.dx ibias vss] \
               [dev clkgen.I2n c.I2n n vss clkb clkbuf] [dev clkgen.I1n c.I1n n clkb clk vss] {tap}]
    # Pc over Ns: a gap makes up Ns's longer gate.
    set pad [expr {[cells::item_width [dev clkgen.Ns c.Ns n c.rc clkbuf c.dx]] \
                   - [cells::item_width [dev clkgen.Pc c.Pc p c.rc clkbuf vdd]] - [cells::item_gap p]}]
    set p [list {tap} [dev clkgen.I4p c.I4p p vdd c.lclkb lclk] \
               [dev clkgen.N1pa c.N1pa p c.lclkb clkbuf vdd] [dev clkgen.N1pb c.N1pb p vdd c.dclk c.lclkb] \
               [dev clkgen.I3p c.I3p p c.dclk c.rc vdd] [gap_of clkgen.Cd] \
               [dev clkgen.Pc c.Pc p c.rc clkbuf vdd] {*}[expr {$pad > 0 ? [list [list gap [cells::g $pad]]] : {}}] \
               [gap_of clkgen.Nc] \
               [dev clkgen.I2p c.I2p p vdd clkb clkbuf] [dev clkgen.I1p c.I1p p clkb clk vdd] {tap}]
    return [list $n $p]
}

# Pack blocks left to right (gap between blocks), centred on x = 0. blocks:
# list of {kind-list item-lists}; returns each block's axis x.
proc layout::pack {blocks kinds gap} {
    set widths {}
    foreach b $blocks {
        set w 0.0
        foreach items $b kind $kinds {
            if {$items eq ""} continue
            set w [expr {max($w, [cells::group_width $kind $items])}]
        }
        lappend widths $w
    }
    set total [expr {$gap*([llength $widths]-1)}]
    foreach w $widths { set total [expr {$total + $w}] }
    set x [expr {-$total/2.0}]
    set cx {}
    foreach w $widths {
        lappend cx [cells::g [expr {$x + $w/2.0}]]
        set x [expr {$x + $w + $gap}]
    }
    return $cx
}

proc layout::draw {} {
    variable anchors
    cells::init
    units internal
    # Lower band (rows N1, P1): trim p | latch | trim n. The latch mirrored:
    # its input o3p on the right (preamp3's outp side), its output lp on the
    # left, beside the lp capacitor banks; each bank's mirror partner on ln
    # stands as far right of the axis.
    lassign [trim_half p] tpn tpp
    lassign [trim_half n] tnn tnp
    lassign [latch] ln lp
    set lower [list [list $tpn $tpp] [list [mirror $ln] [mirror $lp]] [list [mirror $tnn] [mirror $tnp]]]
    set lx [pack $lower {n p} 1.0]
    # Upper band: preamp1 | preamp2 | preamp3.
    # A stage drawn as preamp draws it has inp on the left and outp on the
    # right (M1: gate inp, drain outn). The stages alternate: preamp2 is
    # drawn mirrored, so each stage's outp side feeds the next stage's inp
    # side (o1p right, o2p left, o3p right) and no pair crosses itself.
    set p1 [preamp p1 preamp1 inp inn o1p o1n]
    set p2 [lmap rowitems [preamp p2 preamp2 o1p o1n o2p o2n] { mirror $rowitems }]
    set p3 [preamp p3 preamp3 o2p o2n o3p o3n]
    set upper [list $p1 $p2 $p3]
    set ux [pack $upper {n p r} 1.5]
    # The lower band moved so that the latch stands under preamp3: o3p/o3n
    # then drop straight from preamp3's outputs to the latch's input gates.
    set dx [expr {[lindex $ux 2] - [lindex $lx 1]}]
    set lx [lmap x $lx { cells::g [expr {$x + $dx}] }]
    set ax [lindex $lx 1]
    # Bottom band (rows N0, P0), under the latch: the SR latch on the
    # latch's axis (snb and rnb drop from IC and ID at the latch's ends,
    # mirror images), the clock generator right of it (lclk rises a short
    # way to the latch's clock devices). Under them the row T of the tail's
    # current cap M0b, on the axis (ts rises to the clock switch M0 there).
    lassign [srlatch] sn sp
    set cg [clkgen]
    set wc [expr {max([cells::group_width n [lindex $cg 0]], [cells::group_width p [lindex $cg 1]])}]
    set ws [expr {max([cells::group_width n $sn], [cells::group_width p $sp])}]
    set xc [cells::g [expr {$ax + $ws/2.0 + 20 + $wc/2.0}]]
    set rows [list [list n down [list $ax [tailcap]]] \
                   [list n down [list $ax $sn $xc [lindex $cg 0]]] [list p up [list $ax $sp $xc [lindex $cg 1]]]]
    foreach {k dir i} {n down 0 p up 1} {
        set groups {}
        foreach b $lower cx $lx { lappend groups $cx [lindex $b $i] }
        lappend rows [list $k $dir $groups]
    }
    foreach {k dir i} {n down 0 p up 1 r down 2} {
        set groups {}
        foreach b $upper cx $ux { lappend groups $cx [lindex $b $i] }
        lappend rows [list $k $dir $groups]
    }
    # Differential pairs: risers placed together (equal track lengths) and
    # kept clear of other nets' risers, tracks side by side. The trim's
    # pairs are static levels: placed together, at the ordinary spacing.
    set pairs {{o1p o1n} {o2p o2n} {o3p o3n} {lp ln} {l.xn l.xp} {s.snb s.rnb} {s.snbb s.rnbb} {dout doutb} {p2.sa p2.sb} {p3.sa p3.sb}}
    foreach i {0 1 2 3 4} { lappend pairs [list t.cp$i t.cn$i 0.3] }
    # Clock nets apart from the quiet analog nets (tracks and risers): an
    # edge coupled more into one side of a pair than the other is an offset.
    # The bias line ibias (the tail gates' 1 pF behind the 10 uA diode: a
    # kick recovers over ~10 ns) and the stages' common-mode nodes cm (the
    # CMFB loop) are quiet too. The SR latch's nodes and outputs switch at
    # each decision: noisy.
    set cells::noisy {clk clkb clkbuf lclk c.rc c.dclk c.lclkb c.N1x c.dx
        s.snb s.rnb s.snbb s.rnbb dout doutb
        trim0 trim1 trim2 trim3 trim4 t.tb0 t.tb1 t.tb2 t.tb3 t.tb4}
    set cells::quiet {inp inn o1p o1n o2p o2n o3p o3n lp ln l.xn l.xp p2.sa p2.sb p3.sa p3.sb
        ibias p1.cm p2.cm p3.cm p1.tail p2.tail p3.tail}
    # lp/ln: their tracks keep every other net two tracks away.
    set cells::alone {lp ln}
    # A pair's riser beside a preamplifier's reset-switch gate stub (clkb
    # from M6 up, clkbuf from M7 down, on each stage's axis) couples that
    # clock into one side only: o1n's riser beside preamp1's axis had 0.1 fF
    # more of each clock than o1p. Pair risers keep 1.5 um from them.
    set cells::stub_clear [dict create clkb 1.5 clkbuf 1.5]
    # preamp1's input pair gets a contact on every finger and an li/met1
    # strap along its poly bar (cells::gate_strap). With the bar contacted
    # in its middle only, the extraction put up to about 0.9 kOhm of poly
    # before the outer fingers of each 8 x 5/1 um gate: the gates lagged
    # the pins with a time constant of about 0.13 ns at ss, and 0.75 ns
    # after a full-scale step (the recovery bench's landing) inp.t0 - inn.t0
    # still held 2.6 mV when the memory switches opened. That residue
    # moved the trip point after a positive full scale by about 1.25 LSB
    # (after a negative one by much less: the stages' common-mode
    # recovery added its own shift of one sign), the cause of the failed
    # recovery at ss. Strapped, the trip points after +-FS lie within
    # 0.06 LSB of each other in the same probe.
    set cells::gate_strap {p1.M1 p1.M2}
    # o3p/o3n need no common span (cells::union): in channel 4 the two
    # tracks are mirror images on one track, and in channel 5 they are
    # shielded from the latch (below). A common span made them run side by
    # side on two tracks in both channels, 22.7 fF each against 16.8.
    set cells::union {}
    # The latch's pairs' risers (o3p/o3n, lp/ln, xn/xp, snb/rnb)
    # mirror-symmetric about its axis.
    set cells::riser_axis [dict create o3p $ax lp $ax l.xn $ax s.snb $ax s.snbb $ax dout $ax]
    # Channels: c lies under row c (T 0, N0 1, P0 2, N1 3, P1 4, N2 5, P2 6
    # ...): 4 is the latch's middle channel, 5 the one between the lower band
    # and the preamplifiers, 6 the preamplifiers' gate channel.
    # Where a pair's two tracks cannot share one track (their spans meet at
    # a stage's axis), the upper one sees what lies above it and the lower
    # one is shielded by it: a switching net above them couples into one
    # side. Measured on the extraction (code-0 trip point at tt, the
    # couplings of one group of nets replaced by caps to ground): with
    # clkb and clkbuf right above o1/o2 in channel 6 (o2p 1.04 fF of clkb,
    # o2n 0.38) the offset was 1.31 LSB, 0.26 without those couplings; with
    # o3n's track in channel 5 next to the latch's xp (0.90 fF against
    # o3p's 0.61 to xn; xn/xp and lp/ln fall at each evaluation) it moved
    # by 0.4 to 0.7 LSB with the corner. So the tracks are ordered
    # (cells::track_above, net and channel -> nets below it): in channel 6
    # the stages' outputs, then the bias line ibias over them all (quiet,
    # a shield), then clkb and clkbuf; in channel 5 lp/ln lowest (the
    # latch's p-row drains come from below; 22 fF each, against 25 with
    # their track at the channel's top), then xn/xp and snb/rnb, then
    # vdd and vss (shields), then o3n, o3p and preamp3's sa/sb and tail
    # (whose stubs come from above). Extracted, o1/o2 then see 0.15 to
    # 0.55 fF of each clock, the two sides alike within 0.06 fF, and o3p/o3n 0.46/0.47 fF of
    # xn/xp; the trip point (postsim) is 0.15, 0.15, 0.19 LSB at tt, ss,
    # ff.
    set cells::track_above [dict create {ibias 6} {o1p o1n o2p o2n} {clkb 6} {ibias} {clkbuf 6} {ibias}]
    foreach n {s.rnb s.snb l.xp l.xn} { dict set cells::track_above [list $n 5] {lp ln} }
    dict set cells::track_above {vdd 5} {lp ln s.rnb s.snb l.xp l.xn}
    dict set cells::track_above {vss 5} {lp ln s.rnb s.snb l.xp l.xn vdd}
    dict set cells::track_above {o3n 5} {lp ln s.rnb s.snb l.xp l.xn vdd vss}
    dict set cells::track_above {o3p 5} {lp ln s.rnb s.snb l.xp l.xn vdd vss o3n}
    foreach n {p3.sa p3.sb p3.tail} { dict set cells::track_above [list $n 5] {lp ln l.xp l.xn s.rnb s.snb vdd vss o3n o3p} }
    # The surroundings of the latch and of the stages are not mirror images
    # (the other stages' tracks pass by one side): a pair's net can get more
    # wiring than its partner, an offset that moves with the common modes.
    # The lighter net's track is extended in one channel ({net channel} ->
    # um, > 0 its right end, < 0 its left end). lp's longer than 4.5 um
    # reaches the trim drivers' stubs and re-packs the channel. With the
    # track order above, o1, o2, o3, lp/ln and xn/xp agree within 1 %
    # with lp's alone. Any change of the rows, or of what the channels
    # carry, re-routes them: compare the pairs' wiring (pexcheck) again.
    set cells::track_extend [dict create {lp 4} -4.5]
    # Supply risers at each preamplifier (their bias currents), besides the
    # main ones: their current then runs only a short way along a 0.28 um
    # track; the clock generator's near its right end.
    # preamp3's beside its left end: its axis is taken by the latch's
    # pairs' risers.
    set xs [list {*}[lrange $ux 0 1] [cells::g [expr {[lindex $ux 2] - 12.0}]]]
    lappend xs [cells::g [expr {$xc + $wc/2.0 - 1.0}]]
    # Risers placed right after the pairs (cells::riser_first): ts on the
    # latch's axis (its track in channel 3 then spans the clock switch M0's
    # two halves alike: xn/xp 0.75 fF of ts each, against 0.42/0.58 with the
    # riser at one end); the bias line left of the SR latch (placed late,
    # its riser landed on the latch's axis and pushed preamp3's tail riser
    # 20 um away); preamp3's tail and common mode
    # and the clock generator's nets next, near their devices.
    set cells::riser_first [list [list l.ts $ax] [list ibias [cells::g [expr {$ax - $ws/2.0 - 20}]]] p3.tail p3.cm c.rc c.dclk c.lclkb lclk clkbuf clkb]
    set info [cells::build $rows {vdd 3 vss 3} $pairs [dict create vdd $xs vss $xs]]
    set anchors [dict create]
    pins $info
    # Fault anchors (microns, paint of this cell).
    set ring [dict get $info ring]
    dict set anchors ring [dict create layers [list [cells::t ptap] [cells::t ptapc]] \
        outer [dict get $ring outer] inner [dict get $ring inner] width [cells::tap_width]]
    # open_net: the inp gate stub of preamp1's M1 (met1, from its gate
    # contact up to the inp track): a 0.6 um cut in its middle parts the
    # gate from the pin.
    foreach s [dict get $info stubs] {
        lassign $s net x1 y1 x2 y2 row dir
        if {$net eq "inp"} {
            set ym [cells::g [expr {($y1 + $y2)/2.0}]]
            dict set anchors open_net [dict create net inp layer [cells::t m1] \
                box [list $x1 [cells::g [expr {$ym-0.3}]] $x2 [cells::g [expr {$ym+0.3}]]]]
        }
    }
    # spacing: the two source/drain stubs of preamp2's M1 (o2n left, p2.sa
    # right; preamp2 is drawn mirrored) where they leave the row: from their
    # mcons (0.2 um under the diffusion) 0.3 um down, a stretch with no
    # other met1 between them (the gate stub leaves upward; a gate this
    # short has no met1 strap).
    set m1 [dict get $info devs p2.M1]
    foreach s [dict get $info stubs] {
        lassign $s net x1 y1 x2 y2 row dir
        set xc [cells::g [expr {($x1+$x2)/2.0}]]
        set box [list $x1 [cells::g [expr {$y2 - 0.445}]] $x2 $y2]
        if {$xc == [dict get $m1 xs] && $dir eq "down"} { set a $box; set na $net }
        if {$xc == [dict get $m1 xd] && $dir eq "down"} { set b $box; set nb $net }
    }
    dict set anchors spacing [dict create layer [cells::t m1] nets [list $na $nb] axis x \
        a $a b $b gap [cells::g [expr {[lindex $b 0] - [lindex $a 2]}]]]
    # The differential pairs' risers {x width} (documentation; no patch
    # uses them).
    set rs [dict get $info risers]
    foreach pr $pairs {
        lassign $pr a b
        if {[dict exists $rs $a] && [dict exists $rs $b]} {
            dict set anchors pair_risers $a [lrange [dict get $rs $a] 0 1]
            dict set anchors pair_risers $b [lrange [dict get $rs $b] 0 1]
        }
    }
    dict set anchors bbox_um [dict get $ring outer]
    return $anchors
}

# Pins (ports in the schematic's .subckt order) and the labels of the
# top-level internal nets, each on its net's met2 track (the first one).
proc layout::pins {info} {
    set tracks [dict get $info tracks]
    set i 0
    foreach name {vdd vss ibias clk inp inn trim0 trim1 trim2 trim3 trim4 dout doutb} {
        incr i
        lassign [lindex [dict get $tracks $name] 0] y x1 x2
        set x [cells::g [expr {($x1 + $x2)/2.0}]]
        cells::label_at $name $x $y m2
        port make $i
        dict set ::layout::anchors pins $name [list $x $y [cells::t m2]]
    }
    # Every other net by name: the top level's (o1p ... lclk) as the
    # benches probe them, a schematic cell's as <cell prefix>.<its name>
    # (p1.tail, t.ep0 ...), which flow/pex.tcl reads as that cell's net.
    dict for {name tl} $tracks {
        if {$name in {vdd vss ibias clk inp inn trim0 trim1 trim2 trim3 trim4 dout doutb}} continue
        lassign [lindex $tl 0] y x1 x2
        cells::label_at $name [cells::g [expr {($x1 + $x2)/2.0}]] $y m2
    }
}
