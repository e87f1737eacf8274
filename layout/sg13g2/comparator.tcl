# layout/sg13g2/comparator.tcl -- the comparator (three preamplifiers, its
# latch clatch, the 5-bit capacitive trim, the SR latch and the clock
# generator)
# drawn in Magic for IHP SG13G2. Sourced by flow/layout.tcl inside a Magic
# session (kit loaded); layout::draw draws into the edit cell `comparator`
# and returns the anchors (microns).
#
# Hierarchy: one cell per schematic subcircuit (clkgen, preamp1, preamp2,
# preamp3, clatch, srlatch, trim; each saved beside comparator.mag, the
# instances named as the schematic's) in the top cell, which holds the
# bias diode MMB, the tracks between the cells, the metal3 trunks between
# the two bands, the vdd straps, the pins and one p-tap guard ring (vss)
# around everything.
# Floorplan, two bands of layout/sg13g2/cells.tcl (vss rail, NMOS row,
# routing channel, PMOS row, vdd rail), the cells of a band side by side
# on the band's common geometry (rails, wells and tracks line up):
#   band A (bottom)  MMB | preamp1 | preamp2 | preamp3 | clkgen
#   band B (top)             trim | clatch | srlatch
# Band B is right-aligned on band A, the latch over preamp3's outputs and
# the clock generator. The nets between the bands (o3p, o3n, lclk to the
# latch) climb on metal3 trunks; both bands' vdd rails meet in metal2
# straps at the left and right ends, their vss rails in the ring.
# Devices: every one drawn from paint, one gate a unit: a single device
# (m = 1) is one gate of its full W, a device of m units m gates of the
# unit W (stacked rows of one strip: cells::draw_strip), so the ring check
# finds every unit and the extraction's devices keep the schematic's W
# (netgen adds the parallel units). The preamplifier resistors are folded: two bars of
# half the length in series, their bottom heads joined in metal1 (netgen
# adds series lengths); the folding adds one pair of heads and contacts
# (about 140 ohm, +0.3 to +0.45 %, the same on both resistors of a matched
# pair) and halves the cell height. The clock generator's delay is the
# capped current of MNc (9 units, stacked) into MCd.
#
# Symmetry and matching:
#   preamps each preamplifier's group is mirror-symmetric about the
#            cell's axis: load M3 | tail units | input pair | tail units |
#            load M4. The pair one strip [outn M1 tail M2 outp] with the
#            tail on the axis (preamp1), or [outn M1 sa] [sb M2 outp]
#            (preamp2/3, degenerated); the tail M0's units (26 or 8 of
#            2 um) stacked in two columns either side; the loads (PMOS,
#            24 or 8 um, one gate each) in their own n-wells at the group's
#            ends, so the P row stays low; M7 on the axis in the P row.
#            Single devices stay one gate (the extraction keeps the
#            schematic's W), so mirror symmetry, not interdigitation
#   resistors one row per preamplifier [dummy R6 R1 R3 R2 R7 dummy]: the
#            matched pairs R1/R2 and R6/R7 mirrored about R3; R4/R5 in
#            their own row [dummy R4 R5 dummy]. Dummies are poly bars of
#            the same outline without the resistor marker, tied to vdd (an rppd dummy
#            would be an extra device for LVS)
#   clatch   the comparator's own StrongARM latch (sized for its real
#            load; the signed-off `latch` block is not used here): every
#            device in the N row, the NMOS strip M3 M1 | tail | M2 M4 on
#            the axis, the PMOS in mirrored n-wells either side, the tail
#            switch M0's two units next to them and the current cap M0b's
#            halves (fingers, tail_rows deep) outermost; ln_extra (0 now:
#            the extraction's lp and ln carry 21.3 and 21.5 fF) can run
#            ln's track on past its end to even the two latch nodes' loads
#   trim     offset binary: the inverters tb_i, then the drivers (outp's
#            bits 4..0 | outn's 0..4) and the capacitors (outp's 4..0 |
#            the centring pair Cf Cg | outn's 0..4) mirror images of each
#            other, so the capacitors on lp and ln hang symmetrically and
#            only the capacitors lie under the latch nodes' tracks
#   srlatch  one inverter on each latch node, then each output's own
#            drivers and a keeper pair, the sn half and the rn half
#            mirrored
# Routing: every terminal reaches its net's track in the channel by a
# straight metal1 stub (NMOS on even columns, PMOS on odd ones: the stubs
# never meet); tracks packed by the left-edge algorithm, the differential
# nets of a stage spanning the same columns.

source [file join [file dirname [info script]] cells.tcl]

namespace eval layout {
    variable anchors
    # Length (um) by which ln's track runs on past its left end: the latch
    # nodes' capacitance balance (see layout::draw).
    variable ln_extra 0.0
    # The trim's unit capacitor (W L, um): xschem/sg13g2/trim.sch's.
    variable trim_unit {0.45 0.3}
    # The latch tail's current cap M0b: units of 2/0.5 um (clatch.sch's m),
    # drawn as fingers of tail_rows rows, half of them at either end.
    variable tail_units 40
    variable tail_rows 10
    # Order of the schematic's pins (port indices of the top cell).
    variable pins {vdd vss ibias clk inp inn trim0 trim1 trim2 trim3 trim4 dout doutb}
    # Top nets labelled by name for the benches.
    variable named {o1p o1n o2p o2n o3p o3n lp ln clkb clkbuf lclk}
    # Differential nets: both tracks of a pair span the same columns (equal
    # length, side by side where the left-edge packing allows).
    variable gpairs {{inp inn} {o1p o1n} {o2p o2n} {o3p o3n} {lp ln}}
    # Global track order of each band, bottom (N row) to top (P row): an
    # entry is the nets sharing one track (spans apart) or `vdd`, a shield
    # track (metal2 on vdd over the band's global span, joined to every vdd
    # stub that crosses it), or `_`, a track left empty (a signal track
    # keeps one pitch of air to each shield: a third of the capacitance). Each side of a differential pair runs between
    # two shields (or a shield and a static net), so both sides see the
    # same wiring capacitance and no clock couples into one side only; the
    # two sides do not face each other (no Miller coupling between them).
    # The clocks run above the pairs behind a shield; a shield on top
    # separates the cells' own tracks (above) from the globals. A name that
    # is no global net places a cell's own net of that name (the latch's
    # xp, tail, xn between lp and ln (each beside its own side), right above the N row: every terminal
    # of the latch nodes is in the N row, so their stubs stay short).
    variable gorder {
        A {{clk lclk} {ibias} vdd _ _ {o1p o3p} _ _ {inp o2p} _ _ vdd _ _ {inn o2n} _ _ {o1n o3n} _ _ vdd _ {clkb} _ _ {clkbuf} _ vdd}
        B {vdd {ts} _ _ {lp} _ {xp} {tail} {xn} _ {ln} _ _ vdd {trim4 dout} {trim2} {trim1} {trim3 doutb} {trim0 ibias} vdd _ {o3p} _ vdd _ {o3n} _ vdd _ {lclk} _ vdd}
    }
    # Band A (bottom): the top cell's MMB, the preamplifiers, the clock
    # generator; band B (above): the trim, the SR latch and the latch (over
    # preamp3's outputs and the clock generator). Each entry: cell,
    # instance, port map {cell pin -> top net}.
    variable bandA {
        top     top {}
        preamp1 X1 {vdd vdd vss vss nb ibias clk clkbuf clkb clkb inp inp inn inn outp o1p outn o1n}
        preamp2 X2 {vdd vdd vss vss nb ibias clk clkbuf clkb clkb inp o1p inn o1n outp o2p outn o2n}
        preamp3 X3 {vdd vdd vss vss nb ibias clk clkbuf clkb clkb inp o2p inn o2n outp o3p outn o3n}
        clkgen  XC {vdd vdd vss vss clk clk clkb clkb clkbuf clkbuf lclk lclk nb ibias}
    }
    variable bandB {
        trim    XT {vdd vdd vss vss t0 trim0 t1 trim1 t2 trim2 t3 trim3 t4 trim4 outp lp outn ln}
        clatch  XL {vdd vdd vss vss clk lclk inp o3p inn o3n outp lp outn ln nb ibias}
        srlatch XS {vdd vdd vss vss sn ln rn lp dout dout doutb doutb}
    }
}

# ---- the cells: ports (schematic order) and rows ---------------------------

# A CMOS inverter's NMOS and PMOS strips are written out where they are
# used; a strip is {s {c net} {g device gate-net W L} {c net} ...}.

proc layout::spec_clkgen {} {
    # The first columns empty: the metal3 trunks of o3p and o3n climb
    # there, away from the clock stubs.
    dict create ports {vdd vss clk clkb clkbuf lclk nb} N {
        {gap 14}
        {s {c clkb} {g MI1n clk 1 0.13} {c vss} {g MI1n clk 1 0.13} {c clkb} {g MI1n clk 1 0.13} {c vss} {g MI1n clk 1 0.13} {c clkb} {g MI1n clk 1 0.13} {c vss}}
        {s {c clkbuf} {g MI2n clkb 1 0.13} {c vss} {g MI2n clkb 1 0.13} {c clkbuf} {g MI2n clkb 1 0.13} {c vss} {g MI2n clkb 1 0.13} {c clkbuf} {g MI2n clkb 1 0.13} {c vss} {g MI2n clkb 1 0.13} {c clkbuf}}
        {s {c rc} {g MNs clkbuf 2 0.13} {c dx}}
        {s {rows 3} {c dx} {g MNc nb 2 1} {c vss} {g MNc nb 2 1} {c dx} {g MNc nb 2 1} {c vss}}
        {s {c vss} {g MCd rc 4 1.7} {c vss}}
        {s {c dclk} {g MI3n rc 0.6 0.26} {c vss} {g MI4n lclkb 1 0.13} {c lclk} {g MI4n lclkb 1 0.13} {c vss} {g MI4n lclkb 1 0.13} {c lclk}}
        {s {c lclkb} {g MN1na clkbuf 1 0.13} {c N1x} {g MN1nb dclk 1 0.13} {c vss}}
    } P {
        {gap 14}
        {s {c clkb} {g MI1p clk 2 0.13} {c vdd} {g MI1p clk 2 0.13} {c clkb} {g MI1p clk 2 0.13} {c vdd} {g MI1p clk 2 0.13} {c clkb} {g MI1p clk 2 0.13} {c vdd}}
        {s {c clkbuf} {g MI2p clkb 2 0.13} {c vdd} {g MI2p clkb 2 0.13} {c clkbuf} {g MI2p clkb 2 0.13} {c vdd} {g MI2p clkb 2 0.13} {c clkbuf} {g MI2p clkb 2 0.13} {c vdd} {g MI2p clkb 2 0.13} {c clkbuf}}
        {s {c vdd} {g MPc clkbuf 1 0.13} {c rc}}
        {s {c dclk} {g MI3p rc 1.2 0.26} {c vdd} {g MI4p lclkb 2 0.13} {c lclk} {g MI4p lclkb 2 0.13} {c vdd} {g MI4p lclkb 2 0.13} {c lclk}}
        {s {c lclkb} {g MN1pa clkbuf 2 0.13} {c vdd} {g MN1pb dclk 2 0.13} {c lclkb}}
    }
}

# Preamplifier. N row: the resistors folded (two bars of half the length
# in series, their bottoms joined) in one row [dummy R6 R1 R3 R2 R7 dummy],
# R1/R2 and R6/R7 mirrored about R3 (R4/R5 with their dummies in a second
# group for the degenerated stages), M5, then the group on the axis A:
# load M3 (PMOS in its own n-well), tail units, the input pair, tail
# units, load M4, mirror-symmetric; the reset switch M6. P row: a vdd
# feed (R6/R7 and the loads' sources), M7.
# Arguments: R1, R3, R6 lengths; pair W, L; tail unit W and units (m);
# load W; degenerated (R4/R5, split sources); pair gap; reset switch W
# (M6 NMOS, M7 PMOS: preamp1's NMOS 3 um, see its schematic). A device of one unit is one
# gate of its full W (the extraction's devices keep the schematic's W: the
# models are binned by W), so the pair and the loads are mirror-symmetric,
# not interdigitated; the tail's units are stacked either side.
proc layout::spec_preamp {r1 r3 r6 wp lp w0 nf0 wl deg {pgap 4} {w6 1} {w7 2}} {
    set bar [expr {max($r1, $r3, $r6)/2.0}]
    set N [list [list d $bar 0.5 0 vdd] \
        [list rf R6 vdd outp $r6 0.5] [list rf R1 cm outp $r1 0.5] [list rf R3 outp outn $r3 0.5] \
        [list rf R2 outn cm $r1 0.5] [list rf R7 outn vdd $r6 0.5] [list d $bar 0.5 0 vdd]]
    if {$deg} {
        lappend N {d 4 0.5 0 vdd} {r R4 sa tail 4 0.5 -1} {r R5 sb tail 4 0.5 1} {d 4 0.5 0 vdd}
    }
    # M5: two units of 2 um, stacked.
    lappend N {s {rows 2} {c vss} {g M5 nb 2 1} {c cm}}
    # The group on the cell's axis (layout::place_block centres it): the
    # tail M0 (m units of w0, one gate each) in two stacks of m/2 either
    # side, tap columns between, the input pair in the middle.
    # The two halves of the pair apart by pgap columns (4: the group's axis
    # falls on an odd column, where the P row's reset switch M7 centres
    # exactly, so its stubs face the N row's mirrored stubs alike).
    if {$deg} {
        # Sources apart (sa, sb): [outn M1 sa] [sb M2 outp] mirrored.
        set pair [list [list s {c outn} [list g M1 inp $wp $lp] {c sa}] [list gap $pgap] [list s {c sb} [list g M2 inn $wp $lp] {c outp}]]
    } else {
        set pair [list [list s {c outn} [list g M1 inp $wp $lp] {c tail}] [list gap $pgap] [list s {c tail} [list g M2 inn $wp $lp] {c outp}]]
    }
    set t0 [list s [list rows [expr {$nf0/2}]] {c vss} [list g M0 nb $w0 1] {c tail}]
    set t1 [cells::mirror_strip $t0]
    # The loads M3/M4: one gate each, PMOS in the N row (their own n-well
    # and n-tap at the outer end), outermost in the group.
    set l3 [list pw left {c outn} [list g M3 cm $wl 1] {c vdd}]
    set l4 [list pw right {c vdd} [list g M4 cm $wl 1] {c outp}]
    lappend N [concat pair [list $l3 $t0 tap] $pair [list tap $t1 $l4]]
    lappend N [list s {c outp} [list g M6 clkb $w6 0.13] {c outn}]
    set P [list {feed vdd} [list axis [list s {c outp} [list g M7 clk $w7 0.13] {c outn}]]]
    set d [dict create ports {vdd vss nb clk clkb inp inn outp outn} N $N P $P pairs {{outp outn} {sa sb}}]
    # sa and sb each two pitches from a vdd shield (the band's top one
    # below, the cell's own above), the tail between them.
    if {$deg} { dict set d lorder {_ sa tail sb _ vdd cm} }
    return $d
}
proc layout::spec_preamp1 {} { spec_preamp 85 60 60 48 1 2 26 24 0 4 3 2 }
proc layout::spec_preamp2 {} { spec_preamp 85 80 60 4 0.5 2 8 8 1 }
proc layout::spec_preamp3 {} { spec_preamp 72 80 60 4 0.5 2 8 8 1 }

# The comparator's own latch (clatch, the StrongARM latch sized for its
# load): NMOS one strip symmetric about its tail [outn M3 xn M1 tail M2 xp
# M4 outp], the tail switch's two units at the group's ends; PMOS two
# mirrored islands.
proc layout::spec_clatch {} {
    variable tail_units; variable tail_rows
    # Every device in the N row, the PMOS in their own n-wells (pw) either
    # side of the NMOS strip, mirrored about its axis: the latch nodes
    # (outp, outn, xn, xp) have no terminal in the P row, their tracks run
    # right above the N row and no stub of theirs crosses the channel.
    # The tail: the clock switch M0 in two units (m = 2), one at either
    # end of the group, each over its half of the current cap M0b (fingers
    # of tail_rows rows, outermost), mirrored: the clock (lclk) stubs and
    # the tail's stubs sit symmetrically about the axis, so the clock edge
    # couples to both sides (outp/outn, and the inputs o3p/o3n) alike. A
    # tap column between M0b and M0 on either side (the group is wider
    # than the latch-up distance allows without one).
    # The tail's stubs cross every latch node's track (reach).
    set f [expr {$tail_units / 2 / $tail_rows}]
    if {2 * $f * $tail_rows != $tail_units} { error "layout: tail_units $tail_units not in two halves of $tail_rows rows" }
    # Its strip ends on ts next to M0 (contacts alternate vss and ts).
    set c0 [expr {$f % 2 ? "vss" : "ts"}]
    set c1 [expr {$f % 2 ? "ts" : "vss"}]
    set cap [concat [list s [list rows $tail_rows] [list c $c0]] [cells::fingers M0b nb 2 0.5 $f $c0 $c1]]
    set capr [cells::mirror_strip $cap]
    dict create ports {vdd vss clk inp inn outp outn nb} pairs {{xn xp} {outp outn}} reach {tail {outp outn}} N [list \
        [list pair $cap tap {s {c ts} {g M0 clk 6 0.13} {c tail}} \
              {pw left {c vdd} {g M5 outp 4.5 0.13} {c outn} {g M7 clk 0.6 0.13} {c vdd} {g M9 clk 0.4 0.13} {c xn}} \
              {s {c outn} {g M3 outp 4.5 0.13} {c xn} {g M1 inp 6 0.13} {c tail} {g M2 inn 6 0.13} {c xp} {g M4 outn 4.5 0.13} {c outp}} \
              {pw right {c xp} {g M10 clk 0.4 0.13} {c vdd} {g M8 clk 0.6 0.13} {c outp} {g M6 outn 4.5 0.13} {c vdd}} \
              {s {c tail} {g M0 clk 6 0.13} {c ts}} tap $capr]] P {
    }
}

# SR latch: the sn half left, its mirror (rn) right.
proc layout::spec_srlatch {} {
    # The input inverters (sn, rn: the latch nodes) together at the left
    # end, mirrored about their shared vss contact, their PMOS in n-wells
    # of their own either side: the latch nodes reach only these columns.
    # Then, one strip each kind, doutb's half left and dout's right,
    # mirrored: the second inverters [snbb JCn vss JDn rnbb], the
    # pull-downs [doutb NAn vss NBn dout] (gates snb, rnb) and the keepers'
    # NMOS [doutb KAn vss KBn dout]; in the P row the second inverters',
    # the pull-ups' [doutb NAp vdd NBp dout] (gates rnbb, snbb) and the
    # keepers' PMOS. Its own tracks in mirror order between two vdd
    # shields (the band's top one below, its own above): the sn half and
    # the rn half see the same neighbours.
    dict create ports {vdd vss sn rn dout doutb} pairs {{snb rnb} {snbb rnbb} {dout doutb}} lorder {_ snb _ rnb _ vdd} N {
        {pw left {c vdd} {g MICp sn 3.2 0.13} {c snb}}
        {s {c snb} {g MICn sn 0.45 0.13} {c vss} {g MIDn rn 0.45 0.13} {c rnb}}
        {pw right {c rnb} {g MIDp rn 3.2 0.13} {c vdd}}
        {tap}
        {s {c snbb} {g MJCn snb 1.2 0.13} {c vss} {g MJDn rnb 1.2 0.13} {c rnbb}}
        {s {c doutb} {g MNAn snb 4 0.13} {c vss} {g MNBn rnb 4 0.13} {c dout}}
        {s {c doutb} {g MKAn dout 0.3 0.13} {c vss} {g MKBn doutb 0.3 0.13} {c dout}}
    } P {
        {feed vdd}
        {s {c snbb} {g MJCp snb 1.2 0.13} {c vdd} {g MJDp rnb 1.2 0.13} {c rnbb}}
        {s {c doutb} {g MNAp rnbb 6 0.13} {c vdd} {g MNBp snbb 6 0.13} {c dout}}
        {s {c doutb} {g MKAp dout 0.5 0.13} {c vdd} {g MKBp doutb 0.5 0.13} {c dout}}
        {feed vdd}
    }
}

# Trim, offset binary: bit i is two banks of m = 2^i NMOS gate capacitors,
# C on outp (side p, its driver D fed by tb_i = not t_i) and C on outn
# (side n, its driver fed by t_i); a bank is on when its driver pulls its
# sources and drains (cp_i, cn_i) low. One slice a bit and side: the
# driver D (NMOS [cp | D | vss], PMOS [vdd | D | cp]) and the capacitor C
# [cp | C | cp], each m units, a unit a gate, stacked up to 8 rows deep (bit
# 4's 16 units two strips of 8). The n side's slices are the mirror images
# (elements reversed). The unit (trim_unit) is the schematic's.
proc layout::trim_slice {s i} {
    variable trim_unit
    lassign $trim_unit uw ul
    set m [expr {1 << $i}]
    # Up to 8 rows: bit 4's capacitor two strips like bit 3's (one strip of
    # 16 rows made its units unlike the others': the extraction's step at
    # the word 15 -> 16 carry came out 10 % short of its neighbours').
    set r [expr {min($m, 8)}]
    set rc $r
    set gin [expr {$s eq "p" ? "tb$i" : "t$i"}]
    set cp c$s$i
    set out [expr {$s eq "p" ? "outp" : "outn"}]
    set nd {}; set pd {}; set cc {}
    for {set k 0} {$k < $m / $r} {incr k} {
        lappend nd [list s [list rows $r] [list c $cp] [list g MD$s${i}n $gin 0.3 0.13] [list c vss]]
        lappend pd [list s [list rows $r] [list c vdd] [list g MD$s${i}p $gin 0.3 0.13] [list c $cp]]
    }
    for {set k 0} {$k < $m / $rc} {incr k} {
        lappend cc [list s [list rows $rc] [list c $cp] [list g MC$s$i $out $uw $ul] [list c $cp]]
    }
    if {$s eq "n"} {
        return [list [lmap x [lreverse $nd] { cells::mirror_strip $x }] [lmap x [lreverse $pd] { cells::mirror_strip $x }] \
                     [lmap x [lreverse $cc] { cells::mirror_strip $x }]]
    }
    return [list $nd $pd $cc]
}
proc layout::spec_trim {} {
    variable trim_unit
    lassign $trim_unit uw ul
    # The inverters tb_i = not t_i first, then the drivers (p side bits
    # 4..0 | n side 0..4), then the capacitors (p side 4..0 | the centring
    # pair | n side 0..4, mirrored) at the cell's right end, next to the
    # latch: the latch nodes' tracks (lp, ln) span only the capacitors.
    # The centring pair on the axis: Cf on outp (sources and drains on vss,
    # always on), Cg on outn (on vdd, always off); code 0 (16 units on outn,
    # 15 on outp) then loads both nodes alike.
    set Nl {}; set Pl {}; set Nc {}
    foreach i {4 3 2 1 0} {
        lappend Nl [list s [list c tb$i] [list g ME${i}n t$i 0.4 0.13] {c vss}]
        lappend Pl [list s [list c tb$i] [list g ME${i}p t$i 0.5 0.13] {c vdd}]
    }
    foreach i {4 3 2 1 0} {
        lassign [trim_slice p $i] nd pd cc
        lappend Nl {*}$nd; lappend Pl {*}$pd; lappend Nc {*}$cc
    }
    set Nn {}; set Pn {}; set Ncn {}
    foreach i {4 3 2 1 0} {
        lassign [trim_slice n $i] nd pd cc
        set Nn [concat $nd $Nn]; set Pn [concat $pd $Pn]; set Ncn [concat $cc $Ncn]
    }
    lappend Nl {*}$Nn; lappend Pl {*}$Pn
    lappend Nc [list s {c vss} [list g MCf outp $uw $ul] {c vss}] [list s {c vdd} [list g MCg outn $uw $ul] {c vdd}]
    lappend Nc {*}$Ncn
    # vdd down to the band's shield tracks at both ends.
    set N [concat $Nl $Nc]
    set P [concat [list {feed vdd}] $Pl [list {feed vdd}]]
    dict create ports {vdd vss t0 t1 t2 t3 t4 outp outn} N $N P $P pairs {{outp outn}}
}

# The top cell's own devices: the bias diode MMB.
proc layout::spec_top {} {
    dict create ports {} N {
        {s {c vss} {g MMB ibias 2 1} {c ibias}}
    } P {}
}

# ---- planning ----------------------------------------------------------------

# Place a block's rows. A {pair ...} item of the N row is a group of
# strips centred on the cell's axis (a tap column before it, no automatic
# tap inside it); in the P row a {mirror left ?right?} item puts an island
# and its mirror image about the same axis, an {axis strip} item centres a
# strip on it. Returns the N and P placements and the axis (columns).
proc layout::place_block {spec k0} {
    set N [dict get $spec N]; set P [dict get $spec P]
    set ai [lsearch -index 0 -exact $N pair]
    if {$ai < 0} {
        return [list [cells::place_row N $N $k0] [cells::place_row P $P $k0]]
    }
    # The group on the axis starts at the first free even column after
    # what precedes it; A2 is the axis in half columns.
    # A tap column right before the group (so no automatic one shifts it).
    set pre [concat [lrange $N 0 [expr {$ai-1}]] {tap}]
    set pl [cells::place_row N $pre $k0]
    set kfree [expr {[tcl::mathfunc::max {*}[lmap e $pl { expr {max([dict get $e col], [dict exists $e ret] ? [dict get $e ret] : 0)} }]] + 2}]
    set group [lrange [lindex $N $ai] 1 end]
    set gp [cells::place_row N $group 0 0]
    # lc: the group's span in columns (its first to its last element).
    set lc [expr {[dict get [lindex $gp end] col] + [dict get [lindex $gp 0] col]}]
    # P: an island and its mirror image about the same axis (odd columns:
    # the islands end one column short of an even axis, two of an odd one).
    set mi [lsearch -index 0 -exact $P mirror]
    if {$mi < 0} {
        # No mirrored P islands: a strip {axis S} of the P row is centred
        # on the axis (its middle element on the axis column, or the
        # nearest odd one), the rest as it comes.
        set held [concat {*}[lmap it $group { list hold $it }]]
        set nrow [cells::place_row N [concat $pre [list [list at $kfree]] $held [lrange $N [expr {$ai+1}] end]] $k0]
        set A2 [expr {2*$kfree + $lc}]
        set P2 {}
        foreach it $P {
            if {[lindex $it 0] eq "axis"} {
                set st [lindex $it 1]
                set sp [cells::place_row P [list $st] 0 0]
                set half [expr {([dict get [lindex $sp end] col] - [dict get [lindex $sp 0] col])/2}]
                set c [expr {$A2/2}]
                if {$c % 2 == 0} { incr c }
                lappend P2 [list at [expr {$c - $half}]] hold $st
            } else { lappend P2 $it }
        }
        return [list $nrow [cells::place_row P $P2 $k0] [expr {$A2/2.0}]]
    }
    set isl [lindex $P $mi 1]
    # The right island: given (its devices the left's partners), or the
    # left one reversed.
    set mir [lindex $P $mi 2]
    if {$mir eq ""} { set mir [concat s [lreverse [lrange $isl 1 end]]] }
    set ip [cells::place_row P [list $isl] 0 0]
    set lw [expr {[dict get [lindex $ip end] col] - [dict get [lindex $ip 0] col]}]
    # What precedes the islands in the P row ends at kp; the islands' tap
    # column must not come before it: move the axis right until it fits.
    set ppre [cells::place_row P [lrange $P 0 [expr {$mi-1}]] $k0]
    set kp [expr {[llength $ppre] ? [dict get [lindex $ppre end] col] + 2 : $k0 + 1}]
    while 1 {
        set A2 [expr {2*$kfree + $lc}]
        if {$A2 % 4 == 0} {
            set last [expr {$A2/2 - 1}]; set mid {}
        } else {
            set last [expr {($A2 - 1)/2 - 1}]; set mid {{gap 2}}
        }
        if {$last - $lw - 2 >= $kp} break
        incr kfree 2
    }
    set held [concat {*}[lmap it $group { list hold $it }]]
    set nrow [cells::place_row N [concat $pre [list [list at $kfree]] $held [lrange $N [expr {$ai+1}] end]] $k0]
    set prow [cells::place_row P [concat [lrange $P 0 [expr {$mi-1}]] [list [list at [expr {$last - $lw - 2}]] tap hold $isl] \
                  $mid [list hold $mir] [lrange $P [expr {$mi+1}] end]] $k0]
    return [list $nrow $prow [expr {$A2/2.0}]]
}

# Place the blocks of one band left to right: columns, terminals (a port's
# net renamed to its top net), the columns each global net spans.
proc layout::place_band {list {k0 0}} {
    set blocks {}
    set span [dict create]
    foreach {cell inst map} $list {
        set spec [spec_$cell]
        lassign [place_block $spec $k0] nrow prow axis
        set placed [concat $nrow $prow]
        set kend 0
        foreach e $placed {
            set kend [expr {max($kend, [dict get $e col])}]
            if {[dict exists $e ret]} { set kend [expr {max($kend, [dict get $e ret])}] }
        }
        set next [expr {2*($kend/2) + 2}]
        foreach e $placed {
            if {[dict get $e col] < $k0} { error "layout: $cell places column [dict get $e col] before its start $k0" }
        }
        # A port other than the rails is global under its top name.
        set glob [dict create]
        foreach {p n} $map { if {$p ni {vdd vss}} { dict set glob $p $n } }
        set terms [cells::terminals $placed]
        foreach t $terms {
            lassign $t net col
            if {$cell eq "top"} { set gn $net } elseif {[dict exists $glob $net]} { set gn [dict get $glob $net] } else continue
            if {$gn in {vss vdd}} continue
            span_add span $gn $col
        }
        lappend blocks [dict create cell $cell inst $inst spec $spec placed $placed terms $terms glob $glob \
            x1 [cells::g [expr {[cells::X $k0] - 0.4}]] x2 [cells::g [expr {[cells::X $next] - 0.4}]] k0 $k0 axis $axis]
        set k0 $next
    }
    return [list $blocks $span]
}
proc layout::span_add {var net col} {
    upvar $var span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a c
        dict set span $net [list [expr {min($a,$col)}] [expr {max($c,$col)}]]
    } else { dict set span $net [list $col $col] }
}

# Tracks of one band: global nets by the left-edge algorithm over their
# spans, then each block's inner nets (two terminals or more) above them.
proc layout::pair_union {var pairs} {
    upvar $var span
    foreach pr $pairs {
        lassign $pr a b
        if {![dict exists $span $a] || ![dict exists $span $b]} continue
        lassign [dict get $span $a] a1 a2
        lassign [dict get $span $b] b1 b2
        set u [list [expr {min($a1,$b1)}] [expr {max($a2,$b2)}]]
        dict set span $a $u; dict set span $b $u
    }
}
proc layout::tracks_band {blocks span band} {
    variable gpairs; variable gorder
    pair_union span $gpairs
    # The global tracks in the band's order (shields on vdd); the shields
    # span every global net of the band.
    set gtrack [dict create]; set shields {}
    set order [dict get $gorder $band]
    set lo {}; set hi {}
    dict for {n ac} $span { lappend lo [lindex $ac 0]; lappend hi [lindex $ac 1] }
    set vspan [list [tcl::mathfunc::min {*}$lo] [tcl::mathfunc::max {*}$hi]]
    set i 0
    set lplace [dict create]
    foreach entry $order {
        if {$entry eq "vdd"} { lappend shields $i; incr i; continue }
        if {$entry eq "_"} { incr i; continue }
        set iv {}
        foreach n $entry { if {[dict exists $span $n]} { lappend iv [list $n {*}[dict get $span $n]] } else { dict set lplace $n $i } }
        set iv [lsort -integer -index 1 $iv]
        for {set j 1} {$j < [llength $iv]} {incr j} {
            if {[lindex $iv $j 1] < [lindex $iv [expr {$j-1}] 2] + 3} { error "layout: nets [lindex $iv [expr {$j-1}] 0] and [lindex $iv $j 0] overlap on one track" }
        }
        foreach e $iv { dict set gtrack [lindex $e 0] $i }
        incr i
    }
    dict for {n ac} $span { if {![dict exists $gtrack $n]} { error "layout: global net $n of band $band has no place in the track order" } }
    set ng $i
    set nl 0
    set out {}
    foreach b $blocks {
        set cnt [dict create]; set sp [dict create]
        foreach t [dict get $b terms] {
            lassign $t net col side what
            if {[dict get $b cell] eq "top" || [dict exists $b glob $net]} continue
            if {$net in {vss vdd}} continue
            dict incr cnt $net
            span_add sp $net $col
        }
        if {[dict exists $b spec pairs]} { pair_union sp [dict get $b spec pairs] }
        set iv {}
        dict for {n c} $cnt { if {$c >= 2} { lappend iv [list $n {*}[dict get $sp $n]] } }
        dict set b lspan $sp
        # A cell's own order of its first tracks (lorder: nets or `_`,
        # e.g. a pair either side of its common node), the rest packed.
        set lt [dict create]
        set lvdd {}
        set base $ng
        # Own nets placed by the band's order.
        dict for {n c} $cnt {
            if {$c >= 2 && [dict exists $lplace $n] && [dict get $b cell] ne "top"} { dict set lt $n [dict get $lplace $n] }
        }
        set iv [lmap e $iv { if {[dict exists $lt [lindex $e 0]]} continue; set e }]
        if {[dict exists $b spec lorder]} {
            foreach e [dict get $b spec lorder] {
                if {$e eq "vdd"} { lappend lvdd $base } elseif {$e ne "_"} {
                    if {![dict exists $cnt $e] || [dict get $cnt $e] < 2} { error "layout: lorder net $e has no track" }
                    dict set lt $e $base
                }
                incr base
            }
            set iv [lmap e $iv { if {[dict exists $lt [lindex $e 0]]} continue; set e }]
        }
        set lt [dict merge $lt [cells::left_edge $iv $base]]
        if {[dict size $lt]} { set nl [expr {max($nl, [tcl::mathfunc::max {*}[dict values $lt]] + 1 - $ng)}] }
        foreach n [dict keys $lplace] {
            if {[dict exists $cnt $n] && [dict get $cnt $n] >= 2 && ![dict exists $lt $n]} { error "layout: $n not placed" }
        }
        set nt [dict create]
        dict for {n i} $lt { dict set nt $n [list $i] }
        if {[dict get $b cell] eq "top"} {
            dict for {n i} $gtrack { dict set nt $n [list $i] }
        } else {
            dict for {p gn} [dict get $b glob] { if {[dict exists $gtrack $gn]} { dict set nt $p [list [dict get $gtrack $gn]] } }
        }
        # vdd terminals of the channel (feeds, resistor heads, n-taps of
        # the N row) reach every shield.
        dict set nt vdd [concat $shields $lvdd]
        dict set b nettrack $nt
        lappend out $b
    }
    return [dict create blocks $out gtrack $gtrack gspan $span ntracks [expr {$ng + $nl}] shields $shields vspan $vspan]
}

# Plan both bands. A net in both (lclk, o3p and o3n to the latch) gets a
# metal3 trunk on a column both bands' tracks of
# it reach: chosen before the tracks are packed, the spans extended to it.
proc layout::plan {} {
    variable bandA; variable bandB
    lassign [place_band $bandA] ba sa
    lassign [place_band $bandB] bb sb
    # Band B right-aligned on band A: the latch over preamp3's outputs and
    # the clock generator (short o3p, o3n, lclk).
    set ka [expr {round(([dict get [lindex $ba end] x2] + 0.4) / $cells::S)}]
    set kb [expr {round(([dict get [lindex $bb end] x2] + 0.4) / $cells::S)}]
    set shift [expr {2*(($ka - $kb)/2)}]
    if {$shift > 0} { lassign [place_band $bandB $shift] bb sb }
    set trunks [dict create]
    set used {}
    foreach net [lsort [dict keys $sa]] {
        if {![dict exists $sb $net]} continue
        lassign [dict get $sa $net] a1 a2
        lassign [dict get $sb $net] b1 b2
        set lo [expr {max($a1,$b1)}]; set hi [expr {min($a2,$b2)}]
        # o3p, o3n: four columns past preamp3's last terminal, in the clock
        # generator's empty first columns, clear of its clock stubs (band
        # B's tracks run on to them); other nets in the spans' overlap, or
        # at band A's end of the net.
        if {$net in {o3p o3n}} {
            set c [expr {$a2 + 4}]
        } elseif {$lo <= $hi} { set c [expr {($lo + $hi)/2}] } elseif {$a2 < $b1} { set c [expr {$a2 + 4}] } else { set c $a1 }
        # Trunks keep three columns apart.
        while {[lsearch -exact $used $c] >= 0 || [lsearch -exact $used [expr {$c-1}]] >= 0 || [lsearch -exact $used [expr {$c+1}]] >= 0
               || [lsearch -exact $used [expr {$c-2}]] >= 0 || [lsearch -exact $used [expr {$c+2}]] >= 0} { incr c 3 }
        lappend used $c
        dict set trunks $net $c
        span_add sa $net $c
        span_add sb $net $c
    }
    return [dict create A [tracks_band $ba $sa A] B [tracks_band $bb $sb B] trunks $trunks]
}

# ---- drawing ----------------------------------------------------------------

# Draw one block's devices, stubs, its stretch of every track, its rails;
# returns the stub boxes by net.
proc layout::draw_block {b} {
    variable gpairs
    # The two sides of every pair (global, by this cell's port names, and
    # the cell's own) reach both tracks: stubs of one length.
    set nt [dict get $b nettrack]
    set prs {}
    set inv [dict create]
    dict for {p gn} [dict get $b glob] { dict set inv $gn $p }
    foreach pr $gpairs {
        lassign $pr a c
        if {[dict exists $inv $a] && [dict exists $inv $c]} { lappend prs [list [dict get $inv $a] [dict get $inv $c]] }
    }
    if {[dict exists $b spec pairs]} { lappend prs {*}[dict get $b spec pairs] }
    set cells::reach [dict create]
    # A net whose stubs run past given nets' tracks (spec reach), so they
    # cross both sides of a pair alike.
    if {[dict exists $b spec reach]} {
        dict for {n others} [dict get $b spec reach] {
            set l {}
            foreach o $others { if {[dict exists $nt $o]} { lappend l {*}[dict get $nt $o] } }
            dict set cells::reach $n $l
        }
    }
    foreach pr $prs {
        lassign $pr a c
        if {[dict exists $nt $a] && [dict exists $nt $c]} {
            dict set cells::reach $a [dict get $nt $c]
            dict set cells::reach $c [dict get $nt $a]
        }
    }
    set stubs [cells::draw_rows [dict get $b placed] [dict get $b nettrack]]
    set cells::reach [dict create]
    # Track stretches over this block's own terminals.
    set cols [dict create]
    foreach t [dict get $b terms] {
        lassign $t net col side what
        if {![dict exists $b nettrack $net]} continue
        if {$net eq "vss" || ($net eq "vdd" && $what ne "feed" && $side eq "P")} continue
        dict lappend cols $net $col
    }
    set tracks [dict create]
    dict for {net cl} $cols {
        set a [tcl::mathfunc::min {*}$cl]; set c [tcl::mathfunc::max {*}$cl]
        # An inner net of a differential pair: the pair's common span.
        if {[dict exists $b lspan $net] && ![dict exists $b glob $net] && [dict get $b cell] ne "top"} {
            lassign [dict get $b lspan $net] a c
        }
        foreach i [dict get $b nettrack $net] {
            dict set tracks $net [cells::track [cells::track_y $i] [cells::X $a] [cells::X $c]]
        }
    }
    cells::rails [dict get $b x1] [dict get $b x2]
    return [dict create stubs $stubs tracks $tracks]
}

# Labels of a subcell: its ports (schematic order) on its own paint, its
# inner nets by their schematic names.
proc layout::label_cell {b d} {
    set ports [dict get $b spec ports]
    set i 0
    foreach p $ports {
        incr i
        if {$p eq "vss"} {
            cells::port_on vss m1 [list [dict get $b x1] [cells::g [expr {[cells::G y0] + 0.07}]] [cells::g [expr {[dict get $b x1] + 0.4}]] [cells::g [expr {[cells::G r1] - 0.07}]]] $i
        } elseif {$p eq "vdd"} {
            cells::port_on vdd m1 [list [dict get $b x1] [cells::g [expr {[cells::G nt1]+0.07}]] [cells::g [expr {[dict get $b x1] + 0.4}]] [cells::g [expr {[cells::G nt2]-0.07}]]] $i
        } else {
            cells::port_on $p m2 [dict get $d tracks $p] $i
        }
    }
    # Inner nets: on a track if the net has one, else on a stub.
    set done $ports
    dict for {net tb} [dict get $d tracks] {
        if {$net ni $done} { cells::label_on $net m2 $tb; lappend done $net }
    }
    dict for {net sl} [dict get $d stubs] {
        if {$net in $done} continue
        foreach sb $sl { if {$sb ne ""} { cells::label_on $net m1 $sb; lappend done $net; break } }
    }
}

# Band geometry of a planned band from its deepest N and tallest P element.
proc layout::geometry {band y0} {
    set nd 0.0; set ph 0.0
    foreach b [dict get $band blocks] {
        foreach e [dict get $b placed] {
            if {[dict get $e side] eq "N"} { set nd [expr {max($nd, [cells::elem_extent $e])}] } \
            else { set ph [expr {max($ph, [cells::elem_extent $e])}] }
        }
    }
    cells::band_geometry [cells::gup $nd] [cells::gup $ph] [dict get $band ntracks] $y0
}

# The global tracks of a band end to end (top cell paint), with the trunk
# columns included; returns net -> track box.
proc layout::global_tracks {band} {
    set out [dict create]
    dict for {net span} [dict get $band gspan] {
        lassign $span a c
        dict set out $net [cells::track [cells::track_y [dict get $band gtrack $net]] [cells::X $a] [cells::X $c]]
    }
    # The vdd shields over the band's global span.
    lassign [dict get $band vspan] a c
    foreach i [dict get $band shields] {
        cells::track [cells::track_y $i] [cells::X $a] [cells::X $c]
    }
    return $out
}

# Ends of a band inside the ring: the vss rail joins the ring's side, the
# n-well passes the n-tap rail's end (NW.e), the vdd rail's metal1 runs on
# to the vdd strap (metal2) that joins the bands' vdd rails.
proc layout::band_ends {x1 x2 ix1 ix2 wr sx1 sx2} {
    set y0 [cells::G y0]; set rl [cells::G r1]
    cells::paint_um ptap $ix1 $y0 $x1 $rl
    cells::paint_um ptap $x2 $y0 $ix2 $rl
    cells::paint_um m1 [cells::g [expr {$ix1 - $wr/2}]] [cells::g [expr {$y0 + 0.07}]] $x1 [cells::g [expr {$rl - 0.07}]]
    cells::paint_um m1 $x2 [cells::g [expr {$y0 + 0.07}]] [cells::g [expr {$ix2 + $wr/2}]] [cells::g [expr {$rl - 0.07}]]
    # Contacts along the joins too (LU.d: no tap more than 6 um from one).
    set yc [cells::g [expr {($y0 + $rl)/2.0}]]
    foreach {a b} [list [cells::g [expr {$ix1 + 0.2}]] [cells::g [expr {$x1 - 0.2}]] [cells::g [expr {$x2 + 0.2}]] [cells::g [expr {$ix2 - 0.2}]]] {
        if {$b - $a < [cells::r Cnt.a]} continue
        set len [cells::ct_span_n [cells::ct_n [expr {$b - $a}]]]
        cells::contact_row ptapc $yc $a [cells::g [expr {$a + $len}]]
    }
    cells::paint_um nwell [cells::g [expr {$x1 - 0.3}]] [cells::G well1] $x1 [cells::G well2]
    cells::paint_um nwell $x2 [cells::G well1] [cells::g [expr {$x2 + 0.3}]] [cells::G well2]
    set v1 [cells::g [expr {[cells::G nt1] + 0.07}]]; set v2 [cells::g [expr {[cells::G nt2] - 0.07}]]
    cells::paint_um m1 [lindex $sx1 0] $v1 $x1 $v2
    cells::paint_um m1 $x2 $v1 [lindex $sx2 1] $v2
    set yv [cells::g [expr {([cells::G nt1] + [cells::G nt2])/2.0}]]
    foreach sx [list $sx1 $sx2] {
        lassign $sx a b
        for {set x [cells::g [expr {$a + 0.2}]]} {$x + 0.2 <= $b + 1e-9} {set x [cells::g [expr {$x + 0.44}]]} {
            cells::paint_um via1 [cells::g [expr {$x - 0.1}]] [cells::g [expr {$yv - 0.1}]] [cells::g [expr {$x + 0.1}]] [cells::g [expr {$yv + 0.1}]]
        }
    }
    return $yv
}

proc layout::draw {} {
    variable anchors; variable pins; variable named
    set anchors [dict create]
    cells::init
    units internal
    set top [cellname list self]
    set P [plan]
    # Band A from y = 0, band B above band A's n-well.
    set geo(A) [geometry [dict get $P A] 0.0]
    set geo(B) [geometry [dict get $P B] [cells::g [expr {[dict get $geo(A) well2] + 1.2}]]]
    # Subcells: each drawn and saved in its own cell (a stale file of an
    # earlier run is removed first: Magic would load it).
    set topb {}
    foreach band {A B} {
        set cells::geo $geo($band)
        foreach b [dict get $P $band blocks] {
            set cell [dict get $b cell]
            if {$cell eq "top"} { set topb $b; continue }
            file delete -force $cell.mag
            load $cell -quiet
            if {[cellname list self] ne $cell} { error "layout: could not make cell $cell" }
            set d [draw_block $b]
            label_cell $b $d
            save $cell
        }
    }
    load $top
    if {[cellname list self] ne $top} { error "layout: back in [cellname list self], not $top" }
    foreach band {A B} {
        foreach b [dict get $P $band blocks] {
            if {[dict get $b cell] eq "top"} continue
            box values 0 0 0 0
            getcell [dict get $b cell] child 0 0 parent 0 0
            # Instance name as the schematic's (getcell leaves it selected).
            identify [dict get $b inst]
            select clear
        }
    }
    # The top cell's own block (MMB, band A), the global tracks of both
    # bands, the trunks between them.
    set cells::geo $geo(A)
    draw_block $topb
    set gtracks [dict create]
    foreach band {A B} {
        set cells::geo $geo($band)
        dict set gtracks $band [global_tracks [dict get $P $band]]
    }
    # Capacitance balance of the latch nodes: the extraction finds lp
    # heavier than ln by the offset of about 2.7 trim units at every corner
    # (lp's wiring runs nearer the band's vdd: about 0.55 fF more to vdd);
    # ln's track runs on past its left end (over the trim's logic, no
    # terminal of its own there) by ln_extra um to even the two out.
    variable ln_extra
    if {$ln_extra > 0} {
        lassign [dict get $gtracks B ln] a y1 b y2
        cells::paint_um m2 [cells::g [expr {$a - $ln_extra}]] $y1 $a $y2
    }
    dict for {net c} [dict get $P trunks] {
        set cells::geo $geo(A); set ya [cells::track_y [dict get $P A gtrack $net]]
        set cells::geo $geo(B); set yb [cells::track_y [dict get $P B gtrack $net]]
        cells::trunk [cells::X $c] $ya $yb
    }
    # Extent of the bands; the ring 1.5 um outside left and right (room
    # for the vdd straps), 1 um below and above.
    set x1 inf; set x2 -inf
    foreach band {A B} {
        set bl [dict get $P $band blocks]
        set x1 [expr {min($x1, [dict get [lindex $bl 0] x1])}]
        set x2 [expr {max($x2, [dict get [lindex $bl end] x2])}]
    }
    set wr 0.5
    set ix1 [cells::g [expr {$x1 - 1.5}]]; set ix2 [cells::g [expr {$x2 + 1.5}]]
    set iy1 -1.0; set iy2 [cells::g [expr {[dict get $geo(B) well2] + 1.0}]]
    lassign [cells::guard_ring $ix1 $iy1 $ix2 $iy2 $wr] outer inner bot
    # vdd straps (metal2) left and right, from band A's vdd rail to band B's.
    set sx1 [list [cells::g [expr {$ix1 + 0.3}]] [cells::g [expr {$x1 - 0.5}]]]
    set sx2 [list [cells::g [expr {$x2 + 0.5}]] [cells::g [expr {$ix2 - 0.3}]]]
    set yv {}
    foreach band {A B} {
        set cells::geo $geo($band)
        set bl [dict get $P $band blocks]
        lappend yv [band_ends [dict get [lindex $bl 0] x1] [dict get [lindex $bl end] x2] $ix1 $ix2 $wr $sx1 $sx2]
    }
    foreach sx [list $sx1 $sx2] {
        cells::paint_um m2 [lindex $sx 0] [cells::g [expr {[lindex $yv 0] - 0.3}]] [lindex $sx 1] [cells::g [expr {[lindex $yv 1] + 0.3}]]
    }
    # Pins: labels with port status in the schematic's order; one a net.
    set i 0
    foreach p $pins {
        incr i
        if {$p eq "vss"} {
            set xy [cells::port_on vss m1 $bot $i]
        } elseif {$p eq "vdd"} {
            set cells::geo $geo(A)
            set b [list [dict get $topb x1] [cells::g [expr {[cells::G nt1]+0.07}]] [dict get $topb x2] [cells::g [expr {[cells::G nt2]-0.07}]]]
            set xy [cells::port_on vdd m1 $b $i]
        } else {
            set tb [track_of $gtracks $p]
            # At the track's left end, clear of vias.
            set b [list [lindex $tb 0] [lindex $tb 1] [cells::g [expr {[lindex $tb 0] + 0.1}]] [lindex $tb 3]]
            set xy [cells::port_on $p m2 $b $i]
        }
        dict set anchors pins $p [concat $xy [list [expr {$p in {vdd vss} ? [cells::t m1] : [cells::t m2]}]]]
    }
    foreach n $named {
        set tb [track_of $gtracks $n]
        set b [list [lindex $tb 0] [lindex $tb 1] [cells::g [expr {[lindex $tb 0] + 0.1}]] [lindex $tb 3]]
        cells::label_on $n m2 $b
    }
    # Anchors.
    dict set anchors ring [dict create layers [list [cells::t ptap] [cells::t ptapc]] outer $outer inner $inner width $wr]
    dict set anchors bbox_um $outer
    dict set anchors open_net [open_net_anchor [dict get $P A] [dict get $gtracks A]]
    # spacing: MMB's source (vss) and drain (ibias) contact columns, facing
    # across its gate (top-cell metal1, different nets), over
    set cells::geo $geo(A)
    set cs {}
    foreach e [dict get $topb placed] { if {[dict get $e kind] eq "c"} { lappend cs [dict get $e col] } }
    lassign $cs ca cb
    set h [cells::h]
    # 0.8 um of their facing edges: a pad grown across stays under M1.e's
    # 1 um run length, so exactly M1.b passes.
    set ya [cells::g [expr {[cells::G yN] - 0.9}]]
    set yb [cells::g [expr {[cells::G yN] - 0.1}]]
    set a [list [cells::g [expr {[cells::X $ca] - $h}]] $ya [cells::g [expr {[cells::X $ca] + $h}]] $yb]
    set bb [list [cells::g [expr {[cells::X $cb] - $h}]] $ya [cells::g [expr {[cells::X $cb] + $h}]] $yb]
    dict set anchors spacing [dict create layer [cells::t m1] nets {vss ibias} axis x a $a b $bb \
        gap [cells::g [expr {[lindex $bb 0] - [lindex $a 2]}]]]
    dict set anchors tracks $gtracks
    return $anchors
}
# A top net's track (band A's when it has one there).
proc layout::track_of {gtracks net} {
    foreach band {A B} { if {[dict exists $gtracks $band $net]} { return [dict get $gtracks $band $net] } }
    error "layout: no track for $net"
}

# open_net: a stretch of o1p's top-level track between preamp1 and
# preamp2, clear of both cells' own stretches (so only top paint is cut),
# M2.b + margin long, the pieces left keeping M2.d.
proc layout::open_net_anchor {band gtracks} {
    foreach net {o1p o1n o2p o2n o3p o3n} {
        set tb [dict get $gtracks $net]
        set cols {}
        foreach b [dict get $band blocks] {
            if {[dict get $b cell] eq "top"} continue
            set mine {}
            foreach t [dict get $b terms] {
                lassign $t n col
                if {[dict exists $b glob $n] && [dict get $b glob $n] eq $net} { lappend mine $col }
            }
            if {[llength $mine]} { lappend cols [list [tcl::mathfunc::min {*}$mine] [tcl::mathfunc::max {*}$mine]] }
        }
        set cols [lsort -integer -index 0 $cols]
        if {[llength $cols] < 2} continue
        set gap1 [expr {[cells::X [lindex $cols 0 1]] + 0.6}]
        set gap2 [expr {[cells::X [lindex $cols 1 0]] - 0.6}]
        if {$gap2 - $gap1 < 2.0} continue
        set xm [cells::g [expr {($gap1 + $gap2)/2.0}]]
        return [dict create net $net layer [cells::t m2] \
            box [list [cells::g [expr {$xm - 0.2}]] [lindex $tb 1] [cells::g [expr {$xm + 0.2}]] [lindex $tb 3]]]
    }
    error "layout: no room for the open-net cut"
}
