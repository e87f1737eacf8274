v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator, SKY130: bias diode MB (the ibias pin takes the bias current), three
preamplifier stages X1-X3 with memory switches, the StrongARM latch XL (clatch.sch, the
comparator's own), the 5-bit capacitive trim XT on the latch nodes, the output SR latch XS and
the clock generator XC. clk high = evaluate. inp > inn gives dout high. trim4..trim0 is the
offset-binary trim word (code + 16); the latch's tail units (M0b) and the cap on the clock
generator's delay current (Nc) are mirrors of MB on nb = ibias.} -560 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MB
W=4
L=1
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {clkgen.sym} -400 -80 0 0 {name=XC}
C {lab_pin.sym} -500 -100 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 -60 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} -300 -100 0 1 {name=l8 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -300 -80 0 1 {name=l9 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -300 -60 0 1 {name=l10 sig_type=std_logic lab=lclk}
C {lab_pin.sym} -500 -40 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {preamp1.sym} -400 360 0 0 {name=X1}
C {lab_pin.sym} -500 300 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 320 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 340 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -500 360 0 0 {name=l14 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -500 380 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -500 400 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} -500 420 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 300 0 1 {name=l18 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -300 320 0 1 {name=l19 sig_type=std_logic lab=o1n}
C {preamp2.sym} -400 800 0 0 {name=X2}
C {lab_pin.sym} -500 740 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 760 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 780 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -500 800 0 0 {name=l23 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -500 820 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -500 840 0 0 {name=l25 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -500 860 0 0 {name=l26 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -300 740 0 1 {name=l27 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -300 760 0 1 {name=l28 sig_type=std_logic lab=o2n}
C {preamp3.sym} -400 1240 0 0 {name=X3}
C {lab_pin.sym} -500 1180 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 1220 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -500 1240 0 0 {name=l32 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -500 1260 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -500 1280 0 0 {name=l34 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -500 1300 0 0 {name=l35 sig_type=std_logic lab=o2n}
C {lab_pin.sym} -300 1180 0 1 {name=l36 sig_type=std_logic lab=o3p}
C {lab_pin.sym} -300 1200 0 1 {name=l37 sig_type=std_logic lab=o3n}
C {clatch.sym} -400 1680 0 0 {name=XL}
C {lab_pin.sym} -500 1640 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1660 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 1680 0 0 {name=l40 sig_type=std_logic lab=lclk}
C {lab_pin.sym} -500 1700 0 0 {name=l41 sig_type=std_logic lab=o3p}
C {lab_pin.sym} -500 1720 0 0 {name=l42 sig_type=std_logic lab=o3n}
C {lab_pin.sym} -500 1740 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -300 1640 0 1 {name=l43 sig_type=std_logic lab=lp}
C {lab_pin.sym} -300 1660 0 1 {name=l44 sig_type=std_logic lab=ln}
C {trim.sym} -400 2120 0 0 {name=XT}
C {lab_pin.sym} -500 2040 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2060 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 2080 0 0 {name=l47 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -500 2100 0 0 {name=l48 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -500 2120 0 0 {name=l49 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -500 2140 0 0 {name=l50 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -500 2160 0 0 {name=l51 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -500 2180 0 0 {name=l52 sig_type=std_logic lab=lp}
C {lab_pin.sym} -500 2200 0 0 {name=l53 sig_type=std_logic lab=ln}
C {srlatch.sym} -400 2560 0 0 {name=XS}
C {lab_pin.sym} -500 2530 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2550 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 2570 0 0 {name=l56 sig_type=std_logic lab=ln}
C {lab_pin.sym} -500 2590 0 0 {name=l57 sig_type=std_logic lab=lp}
C {lab_pin.sym} -300 2530 0 1 {name=l58 sig_type=std_logic lab=dout}
C {lab_pin.sym} -300 2550 0 1 {name=l59 sig_type=std_logic lab=doutb}
C {iopin.sym} -900 -700 0 0 {name=p60 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p61 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p62 lab=ibias}
C {ipin.sym} -900 -580 0 0 {name=p63 lab=clk}
C {ipin.sym} -900 -540 0 0 {name=p64 lab=inp}
C {ipin.sym} -900 -500 0 0 {name=p65 lab=inn}
C {ipin.sym} -900 -460 0 0 {name=p66 lab=trim0}
C {ipin.sym} -900 -420 0 0 {name=p67 lab=trim1}
C {ipin.sym} -900 -380 0 0 {name=p68 lab=trim2}
C {ipin.sym} -900 -340 0 0 {name=p69 lab=trim3}
C {ipin.sym} -900 -300 0 0 {name=p70 lab=trim4}
C {opin.sym} -900 -260 0 0 {name=p71 lab=dout}
C {opin.sym} -900 -220 0 0 {name=p72 lab=doutb}
