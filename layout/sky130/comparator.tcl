# layout/sky130/comparator.tcl -- the comparator (three preamplifiers, the
# StrongARM latch, the 5-bit trim, the SR latch and the clock generator)
# drawn flat in Magic for SKY130 from the procs of cells.tcl (sourced by
# flow/layout.tcl inside a Magic session, kit loaded; layout::draw paints the
# edit cell `comparator` and returns the anchors dict).
#
# Floorplan, bottom to top (rows of cells.tcl, a routing channel between
# each two rows and above and below them all):
#   guard ring, bottom side (p-tap, vss; joined to the vss track above it)
#   N1, P1   lower band: srlatch (+ the trim's t4 inverter) | trim, lp side
#            | latch (clatch) | trim, ln side. The trim's halves are mirror images
#            about the latch's axis, each bit's MOS capacitor (m fingers)
#            next to the latch, the bit's logic outside; every p device
#            stands over the n device with the same gate net.
#   N2, P2, R2   upper band: preamp1 | preamp2 | preamp3 | clkgen. Each
#            preamplifier mirror-symmetric about its own axis: the reset
#            switch M6 on the axis between the input pair M1/M2, the tail
#            M0 (m fingers) and M5 outside; the loads M3/M4 either side of
#            the reset switch M7; the resistors in one row, R3 on the axis,
#            the common-mode pair R1/R2 (folded in two) and the loads R6/R7
#            mirrored, a poly dummy of the loads' size at each end.
#   guard ring, top side
# The lower band is moved sideways so that the latch stands under preamp3
# (o3p/o3n drop straight into the latch, 22 fF of wiring each against 39
# with the latch in the middle) and the latch clock comes from beside it.
# The stages alternate in orientation (preamp2 and the latch mirrored), so
# each stage's outp side feeds the next stage's inp side. Differential
# pairs get risers placed together at equal track lengths, clear of other
# nets' risers, and tracks side by side (cells::place_risers,
# cells::assign_tracks): the extracted wiring capacitances of o1p/o1n,
# o2p/o2n, o3p/o3n, lp/ln agree within a few per cent.
# Flat: one cell, so the pins and the net labels sit on paint of the top
# cell. Pins (ports) on each pin net's met2 track; every other net is
# labelled too: the top level's by name (o1p ... lclk), a schematic cell's
# internal net as <cell prefix>.<its schematic name> (p1.tail, l.xn, t.ep0
# ...), which flow/pex.tcl reads as that cell's net.

source [file join [file dirname [info script]] cells.tcl]

namespace eval layout {
    variable anchors
}

# ---- the schematic cells as rows of items --------------------------------------
# Row items (cells.tcl): {mos name kind W L left gate right ?m?}, {tap},
# {res name W L bottom-net top-net ?segments?}, {dummy W L}, {gap width}.
# Sizes as in the schematic; an m>1 line is drawn as m fingers of its W.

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

# A preamplifier (preamp1/2/3): prefix, input and output nets, sizes.
# Left half carries outn (M1 drains outn), right half outp.
proc layout::preamp {pfx inp inn outp outn sz} {
    dict with sz {}
    set t $pfx.tail; set cm $pfx.cm
    if {$deg} {
        # Degenerated pair (preamp2/3): sources sa/sb, tail resistors R4/R5.
        set sa $pfx.sa; set sb $pfx.sb
    } else { set sa $t; set sb $t }
    # n row: the reset switch M6 on the axis between the input pair (its
    # drains outn | outp face it); the tail M0's m fingers in two halves
    # either side of the pair (vss at their ends); outside them the
    # common-mode source M5 and, in preamp1, the bias diode MB it mirrors
    # (elsewhere an empty column of M5's width keeps the row symmetric).
    # Tap columns either side of M6 too: the middle of a wide preamplifier
    # is otherwise over 15 um from a tap (LU.2).
    set h [expr {$m0/2}]
    set m5 [list mos $pfx.M5 n 4 1 $cm ibias vss $mm5]
    set left [expr {$mb ? [list mos MB n 4 1 vss ibias ibias] : [list gap [cells::mos_width 1 $mm5]]}]
    # MB is one finger: a gap makes up M5's further fingers.
    if {$mb && $mm5 > 1} {
        set left [list $left [list gap [cells::g [expr {[cells::mos_width 1 $mm5] - [cells::mos_width 1] - [cells::item_gap n]}]]]]
    } else { set left [list $left] }
    set n [list {tap} {*}$left [list mos $pfx.M0 n 4 1 vss ibias $t $h] \
               [list mos $pfx.M1 n $w1 $l1 $sa $inp $outn $m1] {tap} \
               [list mos $pfx.M6 n 1 0.15 $outn clkb $outp $ms] {tap} \
               [list mos $pfx.M2 n $w1 $l1 {*}[expr {$m1 % 2 ? [list $outp $inn $sb] : [list $sb $inn $outp]}] $m1] \
               [list mos $pfx.M0 n 4 1 vss ibias $t $h] $m5 {tap}]
    set p [list {tap} [list mos $pfx.M3 p $w3 1 vdd $cm $outn $m3] \
               [list mos $pfx.M7 p 2 0.15 $outn clkbuf $outp $ms] \
               [list mos $pfx.M4 p $w3 1 {*}[expr {$m3 % 2 ? [list $outp $cm vdd] : [list vdd $cm $outp]}] $m3] {tap}]
    # Resistors: loads R7/R6 outside, common-mode R2/R1, R3 on the axis;
    # R5/R4 (tail degeneration) between when present. Bottom terminals face
    # the outputs' channel.
    # The common-mode resistors (34 to 48 um) are folded in two, so the
    # row is as tall as the loads.
    set left [list [list dummy 1.41 20] [list res $pfx.R7 1.41 20 $outn vdd] [list res $pfx.R2 0.69 $lr $outn $cm 2]]
    set right [list [list res $pfx.R1 0.69 $lr $cm $outp 2] [list res $pfx.R6 1.41 20 $outp vdd] [list dummy 1.41 20]]
    if {$deg} {
        lappend left [list res $pfx.R5 1.41 $ld $sb $t]
        set right [linsert $right 0 [list res $pfx.R4 1.41 $ld $sa $t]]
    }
    # R3 (outn to outp) on the axis, folded in two so that both its ends
    # face the outputs' channel: outn's half on the left, outp's on the right.
    set r [concat $left [list [list res $pfx.R3 0.35 $l3 $outn $outp 2]] $right]
    return [list $n $p $r]
}

# The comparator's own StrongARM latch clatch (outp = lp, outn = ln),
# mirror-symmetric about its axis (the two halves of the tail M0).
# The SR latch's input inverters (IC: gate ln, ID: gate lp) stand at the
# latch's two ends, each on its own node's side: lp and ln then end at the
# latch and its trim capacitors instead of running 40 um to the SR latch
# (their wiring, 2.4 times the devices' capacitance, with lp and ln side by
# side along it, slowed the regeneration about threefold).
proc layout::latch {} {
    # Odd finger counts (the gate contact on the middle finger, so a device
    # and its mirror partner are mirror images), the tail M0 in two
    # one-finger halves either side of the axis.
    set n [list {tap} {mos s.ICn n 1.5 0.15 vss ln s.snb 2} \
               {mos l.M3 n 1 0.15 ln lp l.xn 3} {mos l.M1 n 1 0.15 l.xn o3p l.tail 3} \
               {mos l.M0 n 1.5 0.15 vss lclk l.tail 2} {mos l.M0 n 1.5 0.15 vss lclk l.tail 2} \
               {mos l.M2 n 1 0.15 l.tail o3n l.xp 3} {mos l.M4 n 1 0.15 l.xp ln lp 3} \
               {mos s.IDn n 1.5 0.15 vss lp s.rnb 2} {tap}]
    # p row over the n row: M5/M6 over M3/M4 (the same gate nets), the clk
    # devices over the input pair and the tail.
    set p [list {tap} {mos s.ICp p 1.68 0.15 vdd ln s.snb 2} \
               {mos l.M5 p 0.84 0.15 vdd lp ln 3} {mos l.M9 p 0.42 0.15 vdd lclk l.xn} \
               {mos l.M7 p 0.84 0.15 vdd lclk ln} {mos l.M8 p 0.84 0.15 lp lclk vdd} \
               {mos l.M10 p 0.42 0.15 l.xp lclk vdd} {mos l.M6 p 0.84 0.15 lp ln vdd 3} \
               {mos s.IDp p 1.68 0.15 vdd lp s.rnb 2} {tap}]
    return [list $n $p]
}

# One side of the trim (s = p: lp side, t4; s = n: ln side, t4b), bits 3..0
# from the outside in, then the capacitors C3..C0 next to the latch.
proc layout::trim_half {s} {
    set out [expr {$s eq "p" ? "lp" : "ln"}]
    set sel [expr {$s eq "p" ? "trim4" : "t.t4b"}]
    set n {tap}; set p {tap}; set caps {}; set pgap {}
    foreach i {3 2 1 0} {
        set m [expr {1 << $i}]
        set N N$s$i; set e t.e$s$i; set eb t.e${s}b$i; set c t.c$s$i
        set tin trim$i
        lappend n [list mos t.${N}na n 0.64 0.15 $eb $tin t.${N}x] \
                  [list mos t.${N}nb n 0.64 0.15 t.${N}x $sel vss] \
                  [list mos t.E$s${i}n n 0.64 0.15 vss $eb $e] \
                  [list mos t.D$s${i}n n 0.42 0.15 vss $e $c $m]
        lappend p [list mos t.${N}pa p 0.84 0.15 vdd $tin $eb] \
                  [list mos t.${N}pb p 0.84 0.15 $eb $sel vdd] \
                  [list mos t.E$s${i}p p 0.84 0.15 vdd $eb $e] \
                  [list mos t.D$s${i}p p 0.42 0.15 vdd $e $c $m]
        lappend caps [list mos t.C$s$i n 0.8 0.35 $c $out $c $m]
        lappend pgap [list gap [cells::mos_width 0.35 $m]]
        # A tap column after bit 2 as well: no diffusion over 15 um from a
        # tap (LU.2, LU.3).
        if {$i == 2} { lappend n {tap}; lappend p {tap} }
    }
    return [list [concat $n $caps] [concat $p $pgap]]
}

# The SR latch (sn = ln, rn = lp): set side left, reset side right; with
# the trim's t4 inverter (IS) at its outer end. Its input inverters IC/ID
# stand at the latch (layout::latch).
proc layout::srlatch {} {
    set n [list {tap} {mos t.ISn n 0.64 0.15 vss trim4 t.t4b} \
               {mos s.IAn n 1.5 0.15 dout s.qb vss} {mos s.NAnb n 1.5 0.15 vss s.qb s.NAx} \
               {mos s.NAna n 1.5 0.15 s.NAx s.snbb s.q} {mos s.IEn n 1.5 0.15 s.snbb s.snb vss} \
               {mos s.IFn n 1.5 0.15 vss s.rnb s.rnbb} \
               {mos s.NBna n 1.5 0.15 s.qb s.rnbb s.NBx} {mos s.NBnb n 1.5 0.15 s.NBx s.q vss} \
               {mos s.IBn n 1.5 0.15 vss s.q doutb} {tap}]
    set p [list {tap} {mos t.ISp p 0.84 0.15 vdd trim4 t.t4b} \
               {mos s.IAp p 1.68 0.15 dout s.qb vdd} {mos s.NApb p 1.68 0.15 vdd s.qb s.q} \
               {mos s.NApa p 1.68 0.15 s.q s.snbb vdd} {mos s.IEp p 1.68 0.15 s.snbb s.snb vdd} \
               {mos s.IFp p 1.68 0.15 vdd s.rnb s.rnbb} \
               {mos s.NBpa p 1.68 0.15 s.qb s.rnbb vdd} {mos s.NBpb p 1.68 0.15 vdd s.q s.qb} \
               {mos s.IBp p 1.68 0.15 vdd s.q doutb} {tap}]
    return [list $n $p]
}

# The clock generator: clk -> clkb -> clkbuf; the RC delay (Rd, the MOS
# capacitor Cd) and inverter I3 make dclk; N1 (NAND of clkbuf, dclk) and I4
# make the latch clock lclk.
proc layout::clkgen {} {
    set n [list {tap} {mos c.I1n n 0.84 0.15 vss clk clkb 3} {mos c.I2n n 0.84 0.15 clkbuf clkb vss 3} \
               {mos c.Cd n 2.6 1 vss c.rc vss} {mos c.I3n n 0.64 0.15 vss c.rc c.dclk 2} \
               {mos c.N1na n 0.84 0.15 c.lclkb clkbuf c.N1x 2} {mos c.N1nb n 0.84 0.15 vss c.dclk c.N1x 2} \
               {mos c.I4n n 1 0.15 vss c.lclkb lclk 4} {tap}]
    set p [list {tap} {mos c.I1p p 1.68 0.15 vdd clk clkb 3} {mos c.I2p p 1.68 0.15 clkbuf clkb vdd 3} \
               [list gap [cells::mos_width 1]] {mos c.I3p p 1.26 0.15 vdd c.rc c.dclk 2} \
               {mos c.N1pa p 1.68 0.15 c.lclkb clkbuf vdd} {mos c.N1pb p 1.68 0.15 vdd c.dclk c.lclkb} \
               {mos c.I4p p 2 0.15 vdd c.lclkb lclk 4} {tap}]
    set r [list {dummy 0.35 4} {res c.Rd 0.35 4 clkb c.rc} {dummy 0.35 4}]
    return [list $n $p $r]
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
    # Lower band: srlatch | trim p | latch | trim n.
    lassign [trim_half p] tpn tpp
    lassign [trim_half n] tnn tnp
    lassign [latch] ln lp
    lassign [srlatch] sn sp
    # The latch mirrored: its input o3p on the right (preamp3's outp side),
    # its output lp on the left, beside the lp capacitor bank.
    set lower [list [list $sn $sp] [list $tpn $tpp] [list [mirror $ln] [mirror $lp]] [list [mirror $tnn] [mirror $tnp]]]
    set lx [pack $lower {n p} 1.0]
    # Upper band: preamp1 | preamp2 | preamp3 | clkgen.
    # preamp1's pair and loads are 8 units of 5 um (40 um each): rows 10 um
    # tall instead of 41, so every net that crosses the upper band (the
    # stage outputs, the clocks, the bias) rides a riser a quarter as long.
    set p1 [preamp p1 inp inn o1p o1n {w1 5 m1 8 l1 1 m0 16 w3 5 m3 8 lr 7 l3 5.2 deg 0 mb 1 ms 3 ld 0 mm5 1}]
    # A stage drawn as preamp draws it has inp on the left and outp on the
    # right (M1: gate inp, drain outn). The stages alternate: preamp2 is
    # drawn mirrored, so each stage's outp side feeds the next stage's inp
    # side (o1p right, o2p left, o3p right) and no pair crosses itself.
    set p2 [preamp p2 o1p o1n o2p o2n {w1 8 m1 1 l1 0.5 m0 8 w3 10 m3 1 lr 24 l3 11 deg 1 mb 0 ms 1 ld 2.0 mm5 2}]
    set p2 [lmap rowitems $p2 { mirror $rowitems }]
    set p3 [preamp p3 o2p o2n o3p o3n {w1 8 m1 1 l1 0.5 m0 8 w3 10 m3 1 lr 17 l3 11 deg 1 mb 0 ms 1 ld 2.0 mm5 2}]
    set upper [list $p1 $p2 $p3 [clkgen]]
    set ux [pack $upper {n p r} 1.5]
    # The lower band moved so that the latch stands under preamp3: o3p/o3n
    # then drop straight from preamp3's outputs to the latch's input gates,
    # and the latch clock comes from the clock generator beside preamp3.
    set dx [expr {[lindex $ux 2] - [lindex $lx 2]}]
    set lx [lmap x $lx { cells::g [expr {$x + $dx}] }]
    set rows {}
    foreach {k dir band cxs} [list n down $lower $lx p up $lower $lx] {
        set i [expr {$k eq "n" ? 0 : 1}]
        set groups {}
        foreach b $band cx $cxs { lappend groups $cx [lindex $b $i] }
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
    set pairs {{o1p o1n} {o2p o2n} {o3p o3n} {lp ln} {l.xn l.xp} {p2.sa p2.sb} {p3.sa p3.sb}}
    foreach i {0 1 2 3} {
        foreach {a b} [list t.cp$i t.cn$i t.ep$i t.en$i t.epb$i t.enb$i] { lappend pairs [list $a $b 0.3] }
    }
    # Supply risers at each block of the upper band (the preamplifiers'
    # bias currents), besides the main ones: their current then runs only
    # a short way along a 0.28 um track.
    # Clock nets apart from the quiet analog nets (tracks and risers): an
    # edge coupled more into one side of a pair than the other is an offset
    # (the extraction showed clkb, clkbuf and lclk tracks beside o1p/o1n
    # and o2p/o2n, tens of mV of differential kick at each clock edge).
    # The bias line ibias (about 1.2 pF of tail gates behind the 10 uA
    # diode: a kick recovers over ~10 ns) and the stages' common-mode
    # nodes cm (the CMFB loop) are quiet too: 9 fF from clkb to ibias and
    # 3 fF from clkbuf to p2.cm moved the output common modes by 0.2 V.
    set cells::noisy {clk clkb clkbuf lclk c.rc c.dclk c.lclkb c.N1x s.snb s.rnb
        trim0 trim1 trim2 trim3 trim4 t.t4b}
    set cells::quiet {inp inn o1p o1n o2p o2n o3p o3n lp ln l.xn l.xp p2.sa p2.sb p3.sa p3.sb
        ibias p1.cm p2.cm p3.cm p1.tail p2.tail p3.tail}
    # lp/ln: 1.7 fF from o3n's track beside ln (a latch offset of
    # millivolts); their tracks keep every other net two tracks away.
    set cells::alone {lp ln}
    # o3p/o3n: one span, so that the latch clock's stubs (M0, M7-M10)
    # cross both tracks alike (0.5 fF more from lclk to o3n than to o3p
    # kicked o3 by 7-9 mV at each latch clock edge).
    set cells::union {{o3p o3n}}
    # The latch's pairs' risers (o3p/o3n, lp/ln, xn/xp) mirror-symmetric
    # about its axis: o3p/o3n then rise above the latch's input gates, their
    # long horizontal run lies in the upper band's channels, away from the
    # latch's switching nets (lclk, lp/ln, xn/xp), and every stub and track
    # of the latch has its mirror image.
    set ax [lindex $lx 2]
    set cells::riser_axis [dict create o3p $ax lp $ax l.xn $ax]
    # The surroundings of the latch and of the stages are not mirror images
    # (the clock generator and the other stages' tracks pass by one side):
    # without help the extraction gives lp, o1n, o2n and o3n 0.4 to 2 fF
    # more wiring than their partners, a systematic offset of a few LSB
    # that moves with the common modes, so that a decision after a
    # full-scale one (overdrive recovery) misses. The lighter net's track is
    # extended in channel 0 (lp) or 2 (the stages' outputs): every pair
    # within 0.15 fF, code-0 trip point under 2 LSB. Any change of the
    # bands, or of what the channels carry, re-routes them: compare the
    # pairs' wiring (pexcheck) and the offset (trim_trip0) again after it.
    set cells::track_extend [dict create {lp 0} 2.3 {o2p 2} 13 {o1p 2} 5 {o3p 2} 4]
    set info [cells::build $rows {vdd 3 vss 3} $pairs [dict create vdd $ux vss $ux]]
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
