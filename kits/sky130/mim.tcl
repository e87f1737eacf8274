# kits/sky130/mim.tcl -- the MIM capacitor facts the C-DAC layout needs
# (sourced into ::kit after kits/sky130.tcl; read with kit::get).
#
# sky130_fd_pr__cap_mim_m3_1: the top plate capm (Magic type mimcap) lies
# on metal3, the lower plate; its contact to metal4 is via3 (Magic draws
# it as mimcc, 0.32 um square: the 0.2 um cut with its 0.06 um metal3
# border). Magic extracts it as `device csubcircuit ... *mimcap *m3`: the
# first terminal (xschem c0) is capm, the second (c1) metal3.

# The unit of the C-DAC (hand analysis, README "Milestone one"): 2.0 x 2.0
# um, 9.2 fF (the kit's model: 2 fF/um2 over the plate grown by
# sw_cap_mim_dw = 0.15 um, 2.15 x 2.15 um).
dict set facts cdac_unit_um 2.0

# Magic paint types: MIM top plate and its contact, the metals and vias
# around it, the substrate tap of the ring.
dict set facts mim_types {mim mimcap mimcc mimcc bottom metal3 top metal4
    via3 via3 via2 via2 via1 via1 m1 metal1 m2 metal2 m3 metal3 m4 metal4
    li locali mcon mcon ptap psd ptapc psc}

# Design rules in um (SKY130 periphery rule names; Magic's sky130A.tech
# and the KLayout deck sky130A_mr.drc check them as written here).
dict set facts mim_rules_um {
    capm_w          1.0
    capm_sp         0.84
    capm_bot_sp     1.2
    capm_m3_enc     0.14
    capm_via3_enc   0.14
    capm_via3_sp    0.14
    capm_m3_sp      0.5
    capm_m3_sp_magic 1.34
    capm_via2_sp    0.14
    via3            0.2
    via3_sp         0.2
    via3_m3_enc     0.06
    via3_m3_enc2    0.09
    via3_m4_enc     0.065
    via2            0.2
    via2_m2_enc     0.04
    via2_m2_enc2    0.085
    via2_m3_enc     0.065
    m3_w            0.3
    m3_sp           0.3
    m3_sp_wide      0.4
    m4_w            0.3
    m4_sp           0.3
    m4_sp_wide      0.4
    m2_w            0.14
    m2_sp           0.14
    m1_w            0.14
    m1_sp           0.14
    via1            0.15
    via1_enc        0.055
    via1_enc2       0.085
}
# Rule names of the values above (the kit manual's periphery rules):
#   capm_w capm.1, capm_sp capm.2a, capm_bot_sp capm.2b (metal3 bottom
#   plates, each taken as capm grown by 0.14, apart; and from other metal3),
#   capm_m3_enc capm.3, capm_via3_enc capm.4, capm_via3_sp capm.5,
#   capm_m3_sp capm.11 (KLayout: capm to metal3 not under it);
#   capm_m3_sp_magic: Magic's form of capm.2b/capm.11, capm to any metal3
#   that does not surround it (1.2 + 0.14);
#   capm_via2_sp capm.8 (Magic: its 0.28 um via2 0.1 from capm);
#   via3 via3.1, via3_sp via3.2, via3_m3_enc via3.4, via3_m3_enc2 via3.5,
#   via3_m4_enc m4.3; via2 via2.1a, via2_m2_enc via2.4, via2_m2_enc2 via2.5,
#   via2_m3_enc m3.4; m3_w m3.1, m3_sp m3.2, m3_sp_wide m3.3cd (metal3
#   wider than 3 um); m4_w m4.1, m4_sp m4.2, m4_sp_wide m4.5ab;
#   m2_w m2.1, m2_sp m2.2, m1_w m1.1, m1_sp m1.2; via1 via.1a, via1_enc
#   via.4a, via1_enc2 via.5a.
