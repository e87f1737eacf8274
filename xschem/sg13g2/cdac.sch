v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc C-DAC (issue 14), SG13G2: the two sides of the differential array, each a
cdac_half of 520 unit MIM capacitors on its comparator input (Xp on topp, Xn on topn) with
the bit lines bp8..bpx and bn8..bnx, vss the shield and dummy net (tied to the substrate by
the layout's p-tap ring).
Unit: cap_cmim 2.8 x 2.8 um, about 12.2 fF (1.5 fF/um2 + 40 aF/um). Hand analysis (README,
Milestone one): the top 4 bits are calibrated, so the first uncalibrated bit (128 LSB) sizes
the unit by its mismatch (DNL 0.5 LSB at 3 sigma), not kT/C; uncalibrated the MSB would
want 177 fF units.
Pattern (layout/cdac_pattern.tcl): a 26 x 20 common-centroid grid a side, every group of 2n
units in n point-symmetric pairs dealt out by distance from the centre, the two one-unit
groups (b0, bx) sharing the pair nearest it; the n side the mirror image of the p side.
Dummies: a ring one cell wide around each grid (96 units a side, both plates on vss).} -560 -760 0 0 0.4 0.4 {}
C {cdac_half.sym} -400 0 0 0 {name=Xp}
C {lab_pin.sym} -500 -120 0 0 {name=l1 sig_type=std_logic lab=topp}
C {lab_pin.sym} -500 -100 0 0 {name=l2 sig_type=std_logic lab=bp8}
C {lab_pin.sym} -500 -80 0 0 {name=l3 sig_type=std_logic lab=bp7}
C {lab_pin.sym} -500 -60 0 0 {name=l4 sig_type=std_logic lab=bp6}
C {lab_pin.sym} -500 -40 0 0 {name=l5 sig_type=std_logic lab=bp5}
C {lab_pin.sym} -500 -20 0 0 {name=l6 sig_type=std_logic lab=bp4}
C {lab_pin.sym} -500 0 0 0 {name=l7 sig_type=std_logic lab=bpr}
C {lab_pin.sym} -500 20 0 0 {name=l8 sig_type=std_logic lab=bp3}
C {lab_pin.sym} -500 40 0 0 {name=l9 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -500 60 0 0 {name=l10 sig_type=std_logic lab=bp1}
C {lab_pin.sym} -500 80 0 0 {name=l11 sig_type=std_logic lab=bp0}
C {lab_pin.sym} -500 100 0 0 {name=l12 sig_type=std_logic lab=bpx}
C {lab_pin.sym} -500 120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {cdac_half.sym} 200 0 0 0 {name=Xn}
C {lab_pin.sym} 100 -120 0 0 {name=l14 sig_type=std_logic lab=topn}
C {lab_pin.sym} 100 -100 0 0 {name=l15 sig_type=std_logic lab=bn8}
C {lab_pin.sym} 100 -80 0 0 {name=l16 sig_type=std_logic lab=bn7}
C {lab_pin.sym} 100 -60 0 0 {name=l17 sig_type=std_logic lab=bn6}
C {lab_pin.sym} 100 -40 0 0 {name=l18 sig_type=std_logic lab=bn5}
C {lab_pin.sym} 100 -20 0 0 {name=l19 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 100 0 0 0 {name=l20 sig_type=std_logic lab=bnr}
C {lab_pin.sym} 100 20 0 0 {name=l21 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 100 40 0 0 {name=l22 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 100 60 0 0 {name=l23 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 100 80 0 0 {name=l24 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 100 100 0 0 {name=l25 sig_type=std_logic lab=bnx}
C {lab_pin.sym} 100 120 0 0 {name=l26 sig_type=std_logic lab=vss}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=topp}
C {iopin.sym} -900 -660 0 0 {name=p2 lab=topn}
C {iopin.sym} -900 -620 0 0 {name=p3 lab=bp8}
C {iopin.sym} -900 -580 0 0 {name=p4 lab=bp7}
C {iopin.sym} -900 -540 0 0 {name=p5 lab=bp6}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=bp5}
C {iopin.sym} -900 -460 0 0 {name=p7 lab=bp4}
C {iopin.sym} -900 -420 0 0 {name=p8 lab=bpr}
C {iopin.sym} -900 -380 0 0 {name=p9 lab=bp3}
C {iopin.sym} -900 -340 0 0 {name=p10 lab=bp2}
C {iopin.sym} -900 -300 0 0 {name=p11 lab=bp1}
C {iopin.sym} -900 -260 0 0 {name=p12 lab=bp0}
C {iopin.sym} -900 -220 0 0 {name=p13 lab=bpx}
C {iopin.sym} -900 -180 0 0 {name=p14 lab=bn8}
C {iopin.sym} -900 -140 0 0 {name=p15 lab=bn7}
C {iopin.sym} -900 -100 0 0 {name=p16 lab=bn6}
C {iopin.sym} -900 -60 0 0 {name=p17 lab=bn5}
C {iopin.sym} -900 -20 0 0 {name=p18 lab=bn4}
C {iopin.sym} -900 20 0 0 {name=p19 lab=bnr}
C {iopin.sym} -900 60 0 0 {name=p20 lab=bn3}
C {iopin.sym} -900 100 0 0 {name=p21 lab=bn2}
C {iopin.sym} -900 140 0 0 {name=p22 lab=bn1}
C {iopin.sym} -900 180 0 0 {name=p23 lab=bn0}
C {iopin.sym} -900 220 0 0 {name=p24 lab=bnx}
C {iopin.sym} -900 260 0 0 {name=p25 lab=vss}
