v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator offset trim, sign and magnitude: t3..t0 the magnitude (binary,
weights 8 4 2 1), t4 the sign. Each weight is a bank of NMOS gate capacitors on a latch node
(outp or outn) whose sources and drains its driver pulls low when the bit is on: t4 = 0 puts
the capacitors on outn (the trip point moves up by the code), t4 = 1 on outp (down).
Each enable is decoded by a NAND2 and an inverter; the driver is an inverter of the bank's
multiplicity, so every unit capacitor sees the same source impedance whatever the code.
Unit 0.45/0.26 um: a step of 0.6 to 0.95 LSB at typ on both views, so the search's
residual stays within half an LSB (0.45/0.3 gave steps to 1.14 LSB on the schematic).} -560 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=ISn
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=t4b}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=t4}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -300 0 0 {name=ISp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=t4}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=t4b}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=Np0pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -110 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -80 0 0 {name=l10 sig_type=std_logic lab=t0}
C {lab_pin.sym} -380 -50 0 1 {name=l11 sig_type=std_logic lab=epb0}
C {lab_pin.sym} -380 -80 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -80 0 0 {name=Np0pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 -110 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -80 0 0 {name=l14 sig_type=std_logic lab=t4}
C {lab_pin.sym} -160 -50 0 1 {name=l15 sig_type=std_logic lab=epb0}
C {lab_pin.sym} -160 -80 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -80 0 0 {name=Np0na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -110 0 1 {name=l17 sig_type=std_logic lab=epb0}
C {lab_pin.sym} 20 -80 0 0 {name=l18 sig_type=std_logic lab=t0}
C {lab_pin.sym} 60 -50 0 1 {name=l19 sig_type=std_logic lab=Np0x}
C {lab_pin.sym} 60 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -80 0 0 {name=Np0nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -110 0 1 {name=l21 sig_type=std_logic lab=Np0x}
C {lab_pin.sym} 240 -80 0 0 {name=l22 sig_type=std_logic lab=t4}
C {lab_pin.sym} 280 -50 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -80 0 0 {name=Ep0n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -110 0 1 {name=l25 sig_type=std_logic lab=ep0}
C {lab_pin.sym} 460 -80 0 0 {name=l26 sig_type=std_logic lab=epb0}
C {lab_pin.sym} 500 -50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=Ep0p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -110 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -80 0 0 {name=l30 sig_type=std_logic lab=epb0}
C {lab_pin.sym} 720 -50 0 1 {name=l31 sig_type=std_logic lab=ep0}
C {lab_pin.sym} 720 -80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -80 0 0 {name=Dp0n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -110 0 1 {name=l33 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 900 -80 0 0 {name=l34 sig_type=std_logic lab=ep0}
C {lab_pin.sym} 940 -50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -80 0 0 {name=Dp0p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -110 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -80 0 0 {name=l38 sig_type=std_logic lab=ep0}
C {lab_pin.sym} 1160 -50 0 1 {name=l39 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 1160 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 140 0 0 {name=Cp0
w=0.45u
l=0.26u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 110 0 1 {name=l41 sig_type=std_logic lab=cp0}
C {lab_pin.sym} -420 140 0 0 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 170 0 1 {name=l43 sig_type=std_logic lab=cp0}
C {lab_pin.sym} -380 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 140 0 0 {name=Nn0pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 110 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 140 0 0 {name=l46 sig_type=std_logic lab=t0}
C {lab_pin.sym} -160 170 0 1 {name=l47 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -160 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 140 0 0 {name=Nn0pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 110 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l50 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 60 170 0 1 {name=l51 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 60 140 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=Nn0na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 110 0 1 {name=l53 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 240 140 0 0 {name=l54 sig_type=std_logic lab=t0}
C {lab_pin.sym} 280 170 0 1 {name=l55 sig_type=std_logic lab=Nn0x}
C {lab_pin.sym} 280 140 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=Nn0nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 110 0 1 {name=l57 sig_type=std_logic lab=Nn0x}
C {lab_pin.sym} 460 140 0 0 {name=l58 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 500 170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 140 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=En0n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 110 0 1 {name=l61 sig_type=std_logic lab=en0}
C {lab_pin.sym} 680 140 0 0 {name=l62 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 720 170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 140 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 140 0 0 {name=En0p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 110 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 140 0 0 {name=l66 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 940 170 0 1 {name=l67 sig_type=std_logic lab=en0}
C {lab_pin.sym} 940 140 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 140 0 0 {name=Dn0n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 110 0 1 {name=l69 sig_type=std_logic lab=cn0}
C {lab_pin.sym} 1120 140 0 0 {name=l70 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1160 170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 140 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 360 0 0 {name=Dn0p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 360 0 0 {name=l74 sig_type=std_logic lab=en0}
C {lab_pin.sym} -380 390 0 1 {name=l75 sig_type=std_logic lab=cn0}
C {lab_pin.sym} -380 360 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 360 0 0 {name=Cn0
w=0.45u
l=0.26u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 330 0 1 {name=l77 sig_type=std_logic lab=cn0}
C {lab_pin.sym} -200 360 0 0 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} -160 390 0 1 {name=l79 sig_type=std_logic lab=cn0}
C {lab_pin.sym} -160 360 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 580 0 0 {name=Np1pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 550 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 580 0 0 {name=l82 sig_type=std_logic lab=t1}
C {lab_pin.sym} -380 610 0 1 {name=l83 sig_type=std_logic lab=epb1}
C {lab_pin.sym} -380 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 580 0 0 {name=Np1pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 550 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 580 0 0 {name=l86 sig_type=std_logic lab=t4}
C {lab_pin.sym} -160 610 0 1 {name=l87 sig_type=std_logic lab=epb1}
C {lab_pin.sym} -160 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 580 0 0 {name=Np1na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 550 0 1 {name=l89 sig_type=std_logic lab=epb1}
C {lab_pin.sym} 20 580 0 0 {name=l90 sig_type=std_logic lab=t1}
C {lab_pin.sym} 60 610 0 1 {name=l91 sig_type=std_logic lab=Np1x}
C {lab_pin.sym} 60 580 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 580 0 0 {name=Np1nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l93 sig_type=std_logic lab=Np1x}
C {lab_pin.sym} 240 580 0 0 {name=l94 sig_type=std_logic lab=t4}
C {lab_pin.sym} 280 610 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 580 0 0 {name=Ep1n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 550 0 1 {name=l97 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 460 580 0 0 {name=l98 sig_type=std_logic lab=epb1}
C {lab_pin.sym} 500 610 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 580 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 580 0 0 {name=Ep1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 550 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 580 0 0 {name=l102 sig_type=std_logic lab=epb1}
C {lab_pin.sym} 720 610 0 1 {name=l103 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 720 580 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 580 0 0 {name=Dp1n
w=0.3u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 550 0 1 {name=l105 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 900 580 0 0 {name=l106 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 940 610 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 580 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 580 0 0 {name=Dp1p
w=0.3u
l=0.13u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 550 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 580 0 0 {name=l110 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 1160 610 0 1 {name=l111 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 1160 580 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=Cp1
w=0.45u
l=0.26u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 770 0 1 {name=l113 sig_type=std_logic lab=cp1}
C {lab_pin.sym} -420 800 0 0 {name=l114 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 830 0 1 {name=l115 sig_type=std_logic lab=cp1}
C {lab_pin.sym} -380 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 800 0 0 {name=Nn1pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 770 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 800 0 0 {name=l118 sig_type=std_logic lab=t1}
C {lab_pin.sym} -160 830 0 1 {name=l119 sig_type=std_logic lab=enb1}
C {lab_pin.sym} -160 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 800 0 0 {name=Nn1pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 770 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l122 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 60 830 0 1 {name=l123 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 60 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=Nn1na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 770 0 1 {name=l125 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 240 800 0 0 {name=l126 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 830 0 1 {name=l127 sig_type=std_logic lab=Nn1x}
C {lab_pin.sym} 280 800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=Nn1nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 770 0 1 {name=l129 sig_type=std_logic lab=Nn1x}
C {lab_pin.sym} 460 800 0 0 {name=l130 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 500 830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=En1n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 770 0 1 {name=l133 sig_type=std_logic lab=en1}
C {lab_pin.sym} 680 800 0 0 {name=l134 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 720 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 800 0 0 {name=En1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 800 0 0 {name=l138 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 940 830 0 1 {name=l139 sig_type=std_logic lab=en1}
C {lab_pin.sym} 940 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 800 0 0 {name=Dn1n
w=0.3u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 770 0 1 {name=l141 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 1120 800 0 0 {name=l142 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1160 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 800 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1020 0 0 {name=Dn1p
w=0.3u
l=0.13u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 990 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1020 0 0 {name=l146 sig_type=std_logic lab=en1}
C {lab_pin.sym} -380 1050 0 1 {name=l147 sig_type=std_logic lab=cn1}
C {lab_pin.sym} -380 1020 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1020 0 0 {name=Cn1
w=0.45u
l=0.26u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 990 0 1 {name=l149 sig_type=std_logic lab=cn1}
C {lab_pin.sym} -200 1020 0 0 {name=l150 sig_type=std_logic lab=outn}
C {lab_pin.sym} -160 1050 0 1 {name=l151 sig_type=std_logic lab=cn1}
C {lab_pin.sym} -160 1020 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1240 0 0 {name=Np2pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 1210 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1240 0 0 {name=l154 sig_type=std_logic lab=t2}
C {lab_pin.sym} -380 1270 0 1 {name=l155 sig_type=std_logic lab=epb2}
C {lab_pin.sym} -380 1240 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1240 0 0 {name=Np2pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 1210 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1240 0 0 {name=l158 sig_type=std_logic lab=t4}
C {lab_pin.sym} -160 1270 0 1 {name=l159 sig_type=std_logic lab=epb2}
C {lab_pin.sym} -160 1240 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1240 0 0 {name=Np2na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 1210 0 1 {name=l161 sig_type=std_logic lab=epb2}
C {lab_pin.sym} 20 1240 0 0 {name=l162 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 1270 0 1 {name=l163 sig_type=std_logic lab=Np2x}
C {lab_pin.sym} 60 1240 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1240 0 0 {name=Np2nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1210 0 1 {name=l165 sig_type=std_logic lab=Np2x}
C {lab_pin.sym} 240 1240 0 0 {name=l166 sig_type=std_logic lab=t4}
C {lab_pin.sym} 280 1270 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1240 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1240 0 0 {name=Ep2n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1210 0 1 {name=l169 sig_type=std_logic lab=ep2}
C {lab_pin.sym} 460 1240 0 0 {name=l170 sig_type=std_logic lab=epb2}
C {lab_pin.sym} 500 1270 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1240 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1240 0 0 {name=Ep2p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1210 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1240 0 0 {name=l174 sig_type=std_logic lab=epb2}
C {lab_pin.sym} 720 1270 0 1 {name=l175 sig_type=std_logic lab=ep2}
C {lab_pin.sym} 720 1240 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1240 0 0 {name=Dp2n
w=0.3u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1210 0 1 {name=l177 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 900 1240 0 0 {name=l178 sig_type=std_logic lab=ep2}
C {lab_pin.sym} 940 1270 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1240 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1240 0 0 {name=Dp2p
w=0.3u
l=0.13u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1210 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1240 0 0 {name=l182 sig_type=std_logic lab=ep2}
C {lab_pin.sym} 1160 1270 0 1 {name=l183 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 1160 1240 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1460 0 0 {name=Cp2
w=0.45u
l=0.26u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 1430 0 1 {name=l185 sig_type=std_logic lab=cp2}
C {lab_pin.sym} -420 1460 0 0 {name=l186 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 1490 0 1 {name=l187 sig_type=std_logic lab=cp2}
C {lab_pin.sym} -380 1460 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1460 0 0 {name=Nn2pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 1430 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1460 0 0 {name=l190 sig_type=std_logic lab=t2}
C {lab_pin.sym} -160 1490 0 1 {name=l191 sig_type=std_logic lab=enb2}
C {lab_pin.sym} -160 1460 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1460 0 0 {name=Nn2pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 1430 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1460 0 0 {name=l194 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 60 1490 0 1 {name=l195 sig_type=std_logic lab=enb2}
C {lab_pin.sym} 60 1460 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1460 0 0 {name=Nn2na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1430 0 1 {name=l197 sig_type=std_logic lab=enb2}
C {lab_pin.sym} 240 1460 0 0 {name=l198 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 1490 0 1 {name=l199 sig_type=std_logic lab=Nn2x}
C {lab_pin.sym} 280 1460 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1460 0 0 {name=Nn2nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1430 0 1 {name=l201 sig_type=std_logic lab=Nn2x}
C {lab_pin.sym} 460 1460 0 0 {name=l202 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 500 1490 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1460 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1460 0 0 {name=En2n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1430 0 1 {name=l205 sig_type=std_logic lab=en2}
C {lab_pin.sym} 680 1460 0 0 {name=l206 sig_type=std_logic lab=enb2}
C {lab_pin.sym} 720 1490 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1460 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1460 0 0 {name=En2p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 1430 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1460 0 0 {name=l210 sig_type=std_logic lab=enb2}
C {lab_pin.sym} 940 1490 0 1 {name=l211 sig_type=std_logic lab=en2}
C {lab_pin.sym} 940 1460 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1460 0 0 {name=Dn2n
w=0.3u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1430 0 1 {name=l213 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 1120 1460 0 0 {name=l214 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1160 1490 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1460 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1680 0 0 {name=Dn2p
w=0.3u
l=0.13u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 1650 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1680 0 0 {name=l218 sig_type=std_logic lab=en2}
C {lab_pin.sym} -380 1710 0 1 {name=l219 sig_type=std_logic lab=cn2}
C {lab_pin.sym} -380 1680 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1680 0 0 {name=Cn2
w=0.45u
l=0.26u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 1650 0 1 {name=l221 sig_type=std_logic lab=cn2}
C {lab_pin.sym} -200 1680 0 0 {name=l222 sig_type=std_logic lab=outn}
C {lab_pin.sym} -160 1710 0 1 {name=l223 sig_type=std_logic lab=cn2}
C {lab_pin.sym} -160 1680 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1900 0 0 {name=Np3pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 1870 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1900 0 0 {name=l226 sig_type=std_logic lab=t3}
C {lab_pin.sym} -380 1930 0 1 {name=l227 sig_type=std_logic lab=epb3}
C {lab_pin.sym} -380 1900 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1900 0 0 {name=Np3pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 1870 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1900 0 0 {name=l230 sig_type=std_logic lab=t4}
C {lab_pin.sym} -160 1930 0 1 {name=l231 sig_type=std_logic lab=epb3}
C {lab_pin.sym} -160 1900 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1900 0 0 {name=Np3na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 1870 0 1 {name=l233 sig_type=std_logic lab=epb3}
C {lab_pin.sym} 20 1900 0 0 {name=l234 sig_type=std_logic lab=t3}
C {lab_pin.sym} 60 1930 0 1 {name=l235 sig_type=std_logic lab=Np3x}
C {lab_pin.sym} 60 1900 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1900 0 0 {name=Np3nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1870 0 1 {name=l237 sig_type=std_logic lab=Np3x}
C {lab_pin.sym} 240 1900 0 0 {name=l238 sig_type=std_logic lab=t4}
C {lab_pin.sym} 280 1930 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1900 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1900 0 0 {name=Ep3n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1870 0 1 {name=l241 sig_type=std_logic lab=ep3}
C {lab_pin.sym} 460 1900 0 0 {name=l242 sig_type=std_logic lab=epb3}
C {lab_pin.sym} 500 1930 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1900 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1900 0 0 {name=Ep3p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1870 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1900 0 0 {name=l246 sig_type=std_logic lab=epb3}
C {lab_pin.sym} 720 1930 0 1 {name=l247 sig_type=std_logic lab=ep3}
C {lab_pin.sym} 720 1900 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1900 0 0 {name=Dp3n
w=0.3u
l=0.13u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1870 0 1 {name=l249 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 900 1900 0 0 {name=l250 sig_type=std_logic lab=ep3}
C {lab_pin.sym} 940 1930 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1900 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1900 0 0 {name=Dp3p
w=0.3u
l=0.13u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1870 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1900 0 0 {name=l254 sig_type=std_logic lab=ep3}
C {lab_pin.sym} 1160 1930 0 1 {name=l255 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 1160 1900 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2120 0 0 {name=Cp3
w=0.45u
l=0.26u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 2090 0 1 {name=l257 sig_type=std_logic lab=cp3}
C {lab_pin.sym} -420 2120 0 0 {name=l258 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 2150 0 1 {name=l259 sig_type=std_logic lab=cp3}
C {lab_pin.sym} -380 2120 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 2120 0 0 {name=Nn3pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 2090 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 2120 0 0 {name=l262 sig_type=std_logic lab=t3}
C {lab_pin.sym} -160 2150 0 1 {name=l263 sig_type=std_logic lab=enb3}
C {lab_pin.sym} -160 2120 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2120 0 0 {name=Nn3pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 2090 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2120 0 0 {name=l266 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 60 2150 0 1 {name=l267 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 60 2120 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2120 0 0 {name=Nn3na
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2090 0 1 {name=l269 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 240 2120 0 0 {name=l270 sig_type=std_logic lab=t3}
C {lab_pin.sym} 280 2150 0 1 {name=l271 sig_type=std_logic lab=Nn3x}
C {lab_pin.sym} 280 2120 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2120 0 0 {name=Nn3nb
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 2090 0 1 {name=l273 sig_type=std_logic lab=Nn3x}
C {lab_pin.sym} 460 2120 0 0 {name=l274 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 500 2150 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2120 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2120 0 0 {name=En3n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2090 0 1 {name=l277 sig_type=std_logic lab=en3}
C {lab_pin.sym} 680 2120 0 0 {name=l278 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 720 2150 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2120 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2120 0 0 {name=En3p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 2090 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2120 0 0 {name=l282 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 940 2150 0 1 {name=l283 sig_type=std_logic lab=en3}
C {lab_pin.sym} 940 2120 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2120 0 0 {name=Dn3n
w=0.3u
l=0.13u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2090 0 1 {name=l285 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 1120 2120 0 0 {name=l286 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1160 2150 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2120 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2340 0 0 {name=Dn3p
w=0.3u
l=0.13u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 2310 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 2340 0 0 {name=l290 sig_type=std_logic lab=en3}
C {lab_pin.sym} -380 2370 0 1 {name=l291 sig_type=std_logic lab=cn3}
C {lab_pin.sym} -380 2340 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 2340 0 0 {name=Cn3
w=0.45u
l=0.26u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 2310 0 1 {name=l293 sig_type=std_logic lab=cn3}
C {lab_pin.sym} -200 2340 0 0 {name=l294 sig_type=std_logic lab=outn}
C {lab_pin.sym} -160 2370 0 1 {name=l295 sig_type=std_logic lab=cn3}
C {lab_pin.sym} -160 2340 0 1 {name=l296 sig_type=std_logic lab=vss}
C {iopin.sym} -900 -700 0 0 {name=p297 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p298 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p299 lab=t0}
C {ipin.sym} -900 -580 0 0 {name=p300 lab=t1}
C {ipin.sym} -900 -540 0 0 {name=p301 lab=t2}
C {ipin.sym} -900 -500 0 0 {name=p302 lab=t3}
C {ipin.sym} -900 -460 0 0 {name=p303 lab=t4}
C {iopin.sym} -900 -420 0 0 {name=p304 lab=outp}
C {iopin.sym} -900 -380 0 0 {name=p305 lab=outn}
