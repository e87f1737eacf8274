v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator preamplifier stage (preamp1): NMOS pair M1/M2, tail M0 mirrored
from nb;
PMOS loads M3/M4 whose gates sit at the midpoint cm of the equal resistors R1/R2 across
the outputs (resistive common-mode feedback); M5 draws a mirrored current through R1/R2 that
lifts the output common mode above the PMOS gate; R3 across the outputs sets the gain;
R6/R7 to vdd damp the common-mode loop;
the memory switch M6/M7 (transmission gate) shorts the outputs while clk is low (reset);
its NMOS 3 um: after a full-scale input the whole tail current crosses it, at wcs
(1.08 V) with the outputs near 0.4 V the NMOS carries it, and what it leaves on the
outputs is the next decision's memory (a wider PMOS cost the gain at the decision).
inp > inn drives outp above outn.} -560 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=M1
w=48u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -300 0 0 {name=M2
w=48u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -300 0 0 {name=M0
w=2u
l=1u
ng=1
m=26
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -330 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 60 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=M6
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -110 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -420 -80 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -380 -50 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 -80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -80 0 0 {name=M7
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 -110 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} -200 -80 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} -160 -50 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} -160 -80 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -80 0 0 {name=M3
w=24u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -110 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -80 0 0 {name=l22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 60 -50 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 60 -80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -80 0 0 {name=M4
w=24u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -110 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -80 0 0 {name=l26 sig_type=std_logic lab=cm}
C {lab_pin.sym} 280 -50 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -80 0 0 {name=M5
w=2u
l=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -110 0 1 {name=l29 sig_type=std_logic lab=cm}
C {lab_pin.sym} 460 -80 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 -50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -400 140 0 0 {name=R1
w=0.5e-6
l=85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=44340.0
}
C {lab_pin.sym} -400 110 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -400 170 0 1 {name=l34 sig_type=std_logic lab=cm}
C {sg13g2_pr/rppd.sym} -180 140 0 0 {name=R2
w=0.5e-6
l=85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=44340.0
}
C {lab_pin.sym} -180 110 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 170 0 1 {name=l36 sig_type=std_logic lab=cm}
C {sg13g2_pr/rppd.sym} 40 140 0 0 {name=R3
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=31340.0
}
C {lab_pin.sym} 40 110 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 40 170 0 1 {name=l38 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 260 140 0 0 {name=R6
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=31340.0
}
C {lab_pin.sym} 260 110 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 170 0 1 {name=l40 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 480 140 0 0 {name=R7
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=31340.0
}
C {lab_pin.sym} 480 110 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 170 0 1 {name=l42 sig_type=std_logic lab=outn}
C {iopin.sym} -900 -700 0 0 {name=p43 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p44 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p45 lab=nb}
C {ipin.sym} -900 -580 0 0 {name=p46 lab=clk}
C {ipin.sym} -900 -540 0 0 {name=p47 lab=clkb}
C {ipin.sym} -900 -500 0 0 {name=p48 lab=inp}
C {ipin.sym} -900 -460 0 0 {name=p49 lab=inn}
C {opin.sym} -900 -420 0 0 {name=p50 lab=outp}
C {opin.sym} -900 -380 0 0 {name=p51 lab=outn}
