# kits/sg13g2/mim.tcl -- the MIM capacitor facts the C-DAC layout needs on
# IHP SG13G2 (sourced into ::kit after kits/sg13g2.tcl; read with kit::get).
#
# cap_cmim lies between Metal5 (lower plate) and the MIM layer (upper
# plate), which TopMetal1 reaches through Vmim. In Magic's ihp-sg13g2 tech
# the MIM is `mimcap` on a plane of its own (cap1); its contact `mimcc`
# (Vmim, GDS 129/0) joins it to metal6 (= TopMetal1) and lies inside it
# (the kit generator leaves 0.2 um of bare mimcap round it: mimcc.inset);
# metal5 must be painted under it. Magic writes the Vmim cuts MIM.d (0.36)
# inside the mimcc's edge. Magic's MIM.e check flags bare mimcap within
# 0.6 um of TopMetal1 drawn out of the Vmim (it does not see it as joined:
# the generator's own 1 x 2 array with tconnect gives 12 errors; KLayout
# passes it); mimcc painted over the whole MIM leaves it nothing to flag. Magic extracts a cap_cmim (w, l) from these painted layers as
# from its generator's cell: csubcircuit cap_cmim *mimcap m5, the MIM
# terminal first (PLUS), the metal5 plate second (MINUS); extracted in a
# fresh session (in the session that painted it, the LVS style gave one
# test unit w=0.74 for 2.8).

# Magic paint types, by role.
dict set facts mim_types {
    mim mimcap mim_contact mimcc bottom metal5 top metal6
    via_top via5 via4 via4 m4 metal4 via3 via3 m3 metal3
    via2 via2 m2 metal2 via1 via1 m1 metal1
}
# Design rules in um (areas in um2), by the SG13G2 layout rule names
# (IHP's KLayout deck; Magic's drc(full) names the same).
#   MIM.a width, MIM.b space, MIM.c Metal5 enclosure of MIM, MIM.d MIM
#   enclosure of Vmim, MIM.e TopMetal1 space to MIM (KLayout: any
#   TopMetal1; Magic: TopMetal1 not joined to the MIM), MIM.f/MIM.g area
#   per device; MIM.h a Vmim over every MIM.
#   MIM.i (Magic only, from its tech file: "Via4 cannot contact MiM cap
#   bottom plate"): a via4 stays 0.81 from the MIM.
#   mimcc.via5 (Magic only): Vmim to TopVia1 1.17 (MIM.c + MIM.d + M5.b).
#   mimcc.inset: where the kit generator paints mimcc inside the MIM.
#   TM1.a/b TopMetal1 width/space; TV1.a TopVia1 size, TV1.b space,
#   TV1.c Metal5 and TV1.d TopMetal1 enclosure of it. Magic's via5 is
#   drawn with the Metal5 enclosure in it (TV1.a + 2 TV1.c = 0.62) and
#   wants metal6 0.32 round it (TV1.d - TV1.c).
#   Mn.* for Metal2..Metal5: a width, b space, e space of a metal wider
#   than 0.39 with a run over 1.0, f space of one wider than 10 with a run
#   over 10, d area; Vn.* for Via1..Via4: a size, b space, c enclosure,
#   c1 endcap enclosure. Magic draws a via (via1..via4) 0.2 square (Vn.a +
#   2 Vn.c, the upper metal's enclosure in it) and wants the metals Vn.c1
#   - Vn.c past it on two opposite sides.
#   Slt.c: metal wider than 30 um both ways needs slits (MIM excluded).
dict set facts mim_rules_um {
    MIM.a 1.14 MIM.b 0.60 MIM.c 0.60 MIM.d 0.36 MIM.e 0.60
    MIM.f 1.30 MIM.g 5625.0 MIM.i 0.81 mimcc.via5 1.17 mimcc.inset 0.20
    TM1.a 1.64 TM1.b 1.64 TV1.a 0.42 TV1.b 0.42 TV1.c 0.10 TV1.d 0.42
    via5.drawn 0.62 via5.m6 0.32
    Mn.a 0.20 Mn.b 0.21 Mn.d 0.144 Mn.e 0.24 Mn.f 0.60
    Vn.a 0.19 Vn.b 0.22 Vn.c 0.005 Vn.c1 0.05 via.drawn 0.20
    Slt.c 30.0
}
# The C-DAC's unit capacitor (hand analysis, README "Milestone one": the
# 128 LSB bit's mismatch, DNL 0.5 LSB at 3 sigma): cap_cmim 2.8 x 2.8 um,
# about 12.2 fF (1.5 fF/um2 plus 40 aF/um of perimeter).
dict set facts cdac_unit_um 2.8
# netgen: Magic's LVS extraction style (ngspice(lvs)) writes a cap_cmim as
# `C.. top bottom cap_cmim w= l= c=0` (no capacitance estimate), xschem's
# LVS netlist without c; the kit's set-up compares the area and perimeter
# it derives from w and l (1 %) and drops w and l, not c, so c alone made
# a property error on every matched device class. Dropped here, on the
# kit's cap_cmim only; area and perimeter still decide.
dict append facts netgen_extra {
foreach c {1 2} {
    if {[lsearch -exact [cells list -all -circuit$c] cap_cmim] >= 0} {
        property "-circuit$c cap_cmim" delete c
    }
}
}
