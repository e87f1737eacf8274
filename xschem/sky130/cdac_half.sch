v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc C-DAC, one side (SKY130): 520 units of sky130_fd_pr__cap_mim_m3_1, 2.0 x 2.0 um
(9.2 fF), one instance line a unit (the mismatch Monte Carlo draws each unit on its own; no MF):
b8 256, b7 128, b6 64, b5 32, b4 16, br 8 (the redundant decision), b3 8, b2 4, b1 2, b0 1,
bx 1 (the unit the R-DAC drives). Each unit's c0 terminal is on top: c0 is capm, the MIM's upper
plate (Magic extracts the device as *mimcap *m3: capm first), which sits 2 um above the substrate
over its own metal3 lower plate (c1); c1, the metal3 plate, has the larger parasitic to the
substrate and is driven by the bit's switch.
Dummies: the layout's ring of dummy units one cell wide around the 26 x 20 grid (28 x 22 cells,
96 units), each with both plates on vss, as drawn (layout/sky130/cdac.tcl).} -760 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 0 0 0 {name=C8[255:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} -600 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} -600 30 0 1 {name=l2 sig_type=std_logic lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 0 0 0 {name=C7[127:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} -460 -30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} -460 30 0 1 {name=l4 sig_type=std_logic lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 0 0 0 {name=C6[63:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} -320 -30 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} -320 30 0 1 {name=l6 sig_type=std_logic lab=b6}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 0 0 0 {name=C5[31:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} -180 30 0 1 {name=l8 sig_type=std_logic lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 0 0 0 {name=C4[15:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} -40 -30 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} -40 30 0 1 {name=l10 sig_type=std_logic lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Cr[7:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 1 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 100 30 0 1 {name=l12 sig_type=std_logic lab=br}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C3[7:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 240 -30 0 1 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 30 0 1 {name=l14 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=C2[3:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 380 30 0 1 {name=l16 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1[1:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 30 0 1 {name=l18 sig_type=std_logic lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=C0
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 1 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 660 30 0 1 {name=l20 sig_type=std_logic lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cx
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 30 0 1 {name=l22 sig_type=std_logic lab=bx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=CD[95:0]
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {iopin.sym} -700 200 0 0 {name=p1 lab=top}
C {iopin.sym} -700 230 0 0 {name=p2 lab=b8}
C {iopin.sym} -700 260 0 0 {name=p3 lab=b7}
C {iopin.sym} -700 290 0 0 {name=p4 lab=b6}
C {iopin.sym} -700 320 0 0 {name=p5 lab=b5}
C {iopin.sym} -700 350 0 0 {name=p6 lab=b4}
C {iopin.sym} -700 380 0 0 {name=p7 lab=br}
C {iopin.sym} -700 410 0 0 {name=p8 lab=b3}
C {iopin.sym} -700 440 0 0 {name=p9 lab=b2}
C {iopin.sym} -700 470 0 0 {name=p10 lab=b1}
C {iopin.sym} -700 500 0 0 {name=p11 lab=b0}
C {iopin.sym} -700 530 0 0 {name=p12 lab=bx}
C {iopin.sym} -700 560 0 0 {name=p13 lab=vss}
