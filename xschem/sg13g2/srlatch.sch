v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator output latch: each latch node drives one small inverter (the same
load on both nodes whatever the last decision; the latch nodes see no state of the latch
behind it), then the cross-coupled NOR2 pair whose outputs are dout and doutb (set by
snb = not sn, sn = latch outn low; reset by rnb = not rn, rn = latch outp low; both low while
the latch resets, so the result is held through the next reset). Two gate delays from a latch
node to doutb, three to dout. inp > inn gives dout high.} -560 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=ICn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=snb}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=sn}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -300 0 0 {name=ICp
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=snb}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -300 0 0 {name=IDn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -330 0 1 {name=l9 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=rn}
C {lab_pin.sym} 60 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=IDp
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -330 0 1 {name=l13 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 240 -300 0 0 {name=l14 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -300 0 0 {name=NAna
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -330 0 1 {name=l17 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 460 -300 0 0 {name=l18 sig_type=std_logic lab=snb}
C {lab_pin.sym} 500 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=NAnb
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l21 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 680 -300 0 0 {name=l22 sig_type=std_logic lab=dout}
C {lab_pin.sym} 720 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=NApa
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -110 0 1 {name=l25 sig_type=std_logic lab=NAx}
C {lab_pin.sym} -420 -80 0 0 {name=l26 sig_type=std_logic lab=snb}
C {lab_pin.sym} -380 -50 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -80 0 0 {name=NApb
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 -110 0 1 {name=l29 sig_type=std_logic lab=doutb}
C {lab_pin.sym} -200 -80 0 0 {name=l30 sig_type=std_logic lab=dout}
C {lab_pin.sym} -160 -50 0 1 {name=l31 sig_type=std_logic lab=NAx}
C {lab_pin.sym} -160 -80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -80 0 0 {name=NBna
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -110 0 1 {name=l33 sig_type=std_logic lab=dout}
C {lab_pin.sym} 20 -80 0 0 {name=l34 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 60 -50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -80 0 0 {name=NBnb
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -110 0 1 {name=l37 sig_type=std_logic lab=dout}
C {lab_pin.sym} 240 -80 0 0 {name=l38 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 280 -50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=NBpa
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -110 0 1 {name=l41 sig_type=std_logic lab=NBx}
C {lab_pin.sym} 460 -80 0 0 {name=l42 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 500 -50 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -80 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=NBpb
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -110 0 1 {name=l45 sig_type=std_logic lab=dout}
C {lab_pin.sym} 680 -80 0 0 {name=l46 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 720 -50 0 1 {name=l47 sig_type=std_logic lab=NBx}
C {lab_pin.sym} 720 -80 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {iopin.sym} -900 -700 0 0 {name=p49 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p50 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p51 lab=sn}
C {ipin.sym} -900 -580 0 0 {name=p52 lab=rn}
C {opin.sym} -900 -540 0 0 {name=p53 lab=dout}
C {opin.sym} -900 -500 0 0 {name=p54 lab=doutb}
