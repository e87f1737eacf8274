v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc C-DAC, one side (cdac_half): 520 unit MIM capacitors (cap_cmim 2.8 x 2.8 um,
about 12.2 fF), one instance line a unit (no m > 1: the mismatch Monte Carlo draws every unit
on its own). b8..b0 the binary bits (256..1 units), br the redundant decision (8 units),
bx the unit the R-DAC drives. Every unit's c0 (PLUS, the MIM plate: cap_cmim's upper plate,
reached from TopMetal1 through Vmim; the plate with the smaller parasitic to the substrate,
Metal5 lies between it and the substrate) is on top, the comparator's input; c1 (MINUS, the
Metal5 lower plate) on its group's bit line, driven by the switches.
CD: the ring of 96 dummy units around the 26 x 20 grid of the layout (28 x 22 cells less
520), both plates on vss, as laid out.} -560 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C8[255:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=b8}
C {sg13g2_pr/cap_cmim.sym} -240 0 0 0 {name=C7[127:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -240 -30 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} -240 30 0 0 {name=l4 sig_type=std_logic lab=b7}
C {sg13g2_pr/cap_cmim.sym} -80 0 0 0 {name=C6[63:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -80 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} -80 30 0 0 {name=l6 sig_type=std_logic lab=b6}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=C5[31:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 -30 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 80 30 0 0 {name=l8 sig_type=std_logic lab=b5}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C4[15:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -30 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 30 0 0 {name=l10 sig_type=std_logic lab=b4}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cr[7:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=br}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C3[7:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 560 -30 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 560 30 0 0 {name=l14 sig_type=std_logic lab=b3}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2[3:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 30 0 0 {name=l16 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C1[1:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 880 30 0 0 {name=l18 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C0
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 30 0 0 {name=l20 sig_type=std_logic lab=b0}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cx
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=bx}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CD[95:0]
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1360 -30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=top}
C {iopin.sym} -900 -660 0 0 {name=p2 lab=b8}
C {iopin.sym} -900 -620 0 0 {name=p3 lab=b7}
C {iopin.sym} -900 -580 0 0 {name=p4 lab=b6}
C {iopin.sym} -900 -540 0 0 {name=p5 lab=b5}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=b4}
C {iopin.sym} -900 -460 0 0 {name=p7 lab=br}
C {iopin.sym} -900 -420 0 0 {name=p8 lab=b3}
C {iopin.sym} -900 -380 0 0 {name=p9 lab=b2}
C {iopin.sym} -900 -340 0 0 {name=p10 lab=b1}
C {iopin.sym} -900 -300 0 0 {name=p11 lab=b0}
C {iopin.sym} -900 -260 0 0 {name=p12 lab=bx}
C {iopin.sym} -900 -220 0 0 {name=p13 lab=vss}
