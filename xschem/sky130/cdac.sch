v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc C-DAC (issue 14), SKY130: the two sides of the differential 9-bit binary array plus the
redundant decision, each side one cdac_half: 520 units of cap_mim_m3_1 with their upper plates
(capm) on topp / topn (the comparator's inputs), the lower plates (metal3) on the bit lines bp* / bn*.
Unit 2.0 x 2.0 um, 9.2 fF (hand analysis, README "Milestone one"): the top 4 bits are calibrated, so
the unit is sized by the first uncalibrated bit (128 LSB, DNL 0.5 LSB at 3 sigma of the MIM's
mismatch), not by kT/C; without calibration the MSB would want 52 fF units.
Pattern (layout/cdac_pattern.tcl): a 26 x 20 grid a side, common centroid: cell (i,j) and its point
image pair up, a group of 2n units takes n pairs dealt out from the centre outwards in proportion to
its size (linear gradients cancel, a bowl-shaped one shifts every group alike); b0 and bx share the
pair nearest the centre. The n side is the p side's mirror image, vss metal between them.
Dummies: a ring of dummy units one cell wide around each grid (96 a side, both plates on vss),
so that the grid's edge units see units around them; a p-tap ring ties the substrate to vss.} -760 -900 0 0 0.4 0.4 {}
C {cdac_half.sym} -200 0 0 0 {name=Xp}
C {lab_pin.sym} -300 -120 0 0 {name=l1 sig_type=std_logic lab=topp}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=bp8}
C {lab_pin.sym} -300 -80 0 0 {name=l3 sig_type=std_logic lab=bp7}
C {lab_pin.sym} -300 -60 0 0 {name=l4 sig_type=std_logic lab=bp6}
C {lab_pin.sym} -300 -40 0 0 {name=l5 sig_type=std_logic lab=bp5}
C {lab_pin.sym} -300 -20 0 0 {name=l6 sig_type=std_logic lab=bp4}
C {lab_pin.sym} -300 0 0 0 {name=l7 sig_type=std_logic lab=bpr}
C {lab_pin.sym} -300 20 0 0 {name=l8 sig_type=std_logic lab=bp3}
C {lab_pin.sym} -300 40 0 0 {name=l9 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -300 60 0 0 {name=l10 sig_type=std_logic lab=bp1}
C {lab_pin.sym} -300 80 0 0 {name=l11 sig_type=std_logic lab=bp0}
C {lab_pin.sym} -300 100 0 0 {name=l12 sig_type=std_logic lab=bpx}
C {lab_pin.sym} -300 120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {cdac_half.sym} 300 0 0 0 {name=Xn}
C {lab_pin.sym} 200 -120 0 0 {name=l14 sig_type=std_logic lab=topn}
C {lab_pin.sym} 200 -100 0 0 {name=l15 sig_type=std_logic lab=bn8}
C {lab_pin.sym} 200 -80 0 0 {name=l16 sig_type=std_logic lab=bn7}
C {lab_pin.sym} 200 -60 0 0 {name=l17 sig_type=std_logic lab=bn6}
C {lab_pin.sym} 200 -40 0 0 {name=l18 sig_type=std_logic lab=bn5}
C {lab_pin.sym} 200 -20 0 0 {name=l19 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 200 0 0 0 {name=l20 sig_type=std_logic lab=bnr}
C {lab_pin.sym} 200 20 0 0 {name=l21 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 200 40 0 0 {name=l22 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 200 60 0 0 {name=l23 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 200 80 0 0 {name=l24 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 200 100 0 0 {name=l25 sig_type=std_logic lab=bnx}
C {lab_pin.sym} 200 120 0 0 {name=l26 sig_type=std_logic lab=vss}
C {iopin.sym} -700 300 0 0 {name=p1 lab=topp}
C {iopin.sym} -700 330 0 0 {name=p2 lab=topn}
C {iopin.sym} -700 360 0 0 {name=p3 lab=bp8}
C {iopin.sym} -700 390 0 0 {name=p4 lab=bp7}
C {iopin.sym} -700 420 0 0 {name=p5 lab=bp6}
C {iopin.sym} -700 450 0 0 {name=p6 lab=bp5}
C {iopin.sym} -700 480 0 0 {name=p7 lab=bp4}
C {iopin.sym} -700 510 0 0 {name=p8 lab=bpr}
C {iopin.sym} -700 540 0 0 {name=p9 lab=bp3}
C {iopin.sym} -700 570 0 0 {name=p10 lab=bp2}
C {iopin.sym} -700 600 0 0 {name=p11 lab=bp1}
C {iopin.sym} -700 630 0 0 {name=p12 lab=bp0}
C {iopin.sym} -700 660 0 0 {name=p13 lab=bpx}
C {iopin.sym} -700 690 0 0 {name=p14 lab=bn8}
C {iopin.sym} -700 720 0 0 {name=p15 lab=bn7}
C {iopin.sym} -700 750 0 0 {name=p16 lab=bn6}
C {iopin.sym} -700 780 0 0 {name=p17 lab=bn5}
C {iopin.sym} -700 810 0 0 {name=p18 lab=bn4}
C {iopin.sym} -700 840 0 0 {name=p19 lab=bnr}
C {iopin.sym} -700 870 0 0 {name=p20 lab=bn3}
C {iopin.sym} -700 900 0 0 {name=p21 lab=bn2}
C {iopin.sym} -700 930 0 0 {name=p22 lab=bn1}
C {iopin.sym} -700 960 0 0 {name=p23 lab=bn0}
C {iopin.sym} -700 990 0 0 {name=p24 lab=bnx}
C {iopin.sym} -700 1020 0 0 {name=p25 lab=vss}
