v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator's own StrongARM latch (clatch): the latch's topology sized
for the comparator's load (lp/ln about 60 fF with the offset-binary trim, SR latch and wiring):
input pair M1/M2, cross-coupled inverters M3-M6, reset PMOS M7-M10, and a tail of two: the
clock switch M0 over M0b (40 units of 2/0.5 um on nb, a copy of the bias diode) that caps the
tail current. With the switch alone the pair's overdrive is o3's common mode less a threshold,
and o3 follows VDD: the trim step grew 1.9x from wcs to bcs. With the cap (and the clock
generator's delay, which gives the preamplifier more gain where the latch is more sensitive)
the step stays within 0.9x..1.1x of typ's over the corners. The switch is wide (2 x 6 um) so
that the cap, not the switch, sets the current at wcs; the cap's short units keep the latch
about as fast as the switch alone there.
inp > inn keeps outp high and pulls outn low.} -560 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=M9
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 -270 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -520 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -300 0 0 {name=M7
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -330 -270 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -370 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -330 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M5
w=4.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -270 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -300 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M6
w=4.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -300 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M8
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 -270 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 230 -300 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 270 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M10
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -270 0 1 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M3
w=4.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -130 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -100 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -70 0 1 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} -180 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M4
w=4.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -100 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -70 0 1 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M1
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 70 0 1 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} -220 100 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 80 100 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 130 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 300 0 0 {name=M0
w=6u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -30 270 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -70 300 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} -30 330 0 1 {name=l43 sig_type=std_logic lab=ts}
C {lab_pin.sym} -30 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 460 0 0 {name=M0b
w=2u
l=0.5u
ng=1
m=40
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -30 430 0 1 {name=l52 sig_type=std_logic lab=ts}
C {lab_pin.sym} -70 460 0 0 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} -30 490 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -30 460 0 1 {name=l55 sig_type=std_logic lab=vss}
C {iopin.sym} -750 -300 0 0 {name=p45 lab=vdd}
C {iopin.sym} -750 -240 0 0 {name=p46 lab=vss}
C {ipin.sym} -750 -180 0 0 {name=p47 lab=clk}
C {ipin.sym} -750 -120 0 0 {name=p48 lab=inp}
C {ipin.sym} -750 -60 0 0 {name=p49 lab=inn}
C {ipin.sym} -750 0 0 0 {name=p56 lab=nb}
C {opin.sym} 700 0 0 0 {name=p50 lab=outp}
C {opin.sym} 700 60 0 0 {name=p51 lab=outn}
