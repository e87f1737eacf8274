v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator output latch, SKY130: each latch node drives one inverter and nothing else
(snb = not sn, sn = latch outn; rnb = not rn, rn = latch outp; a weak NMOS and a strong PMOS),
so the latch nodes see the same load whatever the state behind them. Each output has its own
drivers, so neither output waits for the other to move: rnb pulls dout down (NBn) and, through a second inverter (rnbb),
doutb up (NAp); snb the reverse. A weak pair of cross-coupled inverters (K) holds the result
through the next reset, when every driver is off (rnb, snb low). inp > inn gives dout high.
ICp/IDp 5/0.15 um (3 before): the inverters flip earlier in the latch nodes' fall, about
0.09 ns off the extracted decision at ss, the trim step 3-5 % smaller. JC/JD (2/0.15 NMOS,
1.26/0.15 PMOS; 1 and 1.68 before) switch lower on snb/rnb's rise: the output that waits on
them (dout after doutb, or the reverse) now follows the first 0.11 ns later instead of
0.19 ns (extracted at ss, decision 3.41 ns against 3.48). Lower still, they would switch on
rnb/snb's rise to about 0.4 V while both latch nodes fall together.} -560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=ICn
W=0.42
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=snb}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=sn}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 0 {name=ICp
W=5
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=snb}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -300 0 0 {name=IDn
W=0.42
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -330 0 1 {name=l9 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=rn}
C {lab_pin.sym} 60 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=IDp
W=5
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -330 0 1 {name=l13 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 240 -300 0 0 {name=l14 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=JCn
W=2
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -330 0 1 {name=l17 sig_type=std_logic lab=snbb}
C {lab_pin.sym} 460 -300 0 0 {name=l18 sig_type=std_logic lab=snb}
C {lab_pin.sym} 500 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=JCp
W=1.26
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l21 sig_type=std_logic lab=snbb}
C {lab_pin.sym} 680 -300 0 0 {name=l22 sig_type=std_logic lab=snb}
C {lab_pin.sym} 720 -270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=JDn
W=2
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 -330 0 1 {name=l25 sig_type=std_logic lab=rnbb}
C {lab_pin.sym} 900 -300 0 0 {name=l26 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 940 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=JDp
W=1.26
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -330 0 1 {name=l29 sig_type=std_logic lab=rnbb}
C {lab_pin.sym} 1120 -300 0 0 {name=l30 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 1160 -270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=NAn
W=2
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -110 0 1 {name=l33 sig_type=std_logic lab=doutb}
C {lab_pin.sym} -420 -80 0 0 {name=l34 sig_type=std_logic lab=snb}
C {lab_pin.sym} -380 -50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 -80 0 0 {name=NAp
W=3
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -160 -110 0 1 {name=l37 sig_type=std_logic lab=doutb}
C {lab_pin.sym} -200 -80 0 0 {name=l38 sig_type=std_logic lab=rnbb}
C {lab_pin.sym} -160 -50 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=NBn
W=2
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -110 0 1 {name=l41 sig_type=std_logic lab=dout}
C {lab_pin.sym} 20 -80 0 0 {name=l42 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 60 -50 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -80 0 0 {name=NBp
W=3
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -110 0 1 {name=l45 sig_type=std_logic lab=dout}
C {lab_pin.sym} 240 -80 0 0 {name=l46 sig_type=std_logic lab=snbb}
C {lab_pin.sym} 280 -50 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -80 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 140 0 0 {name=KAn
W=0.42
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 110 0 1 {name=l49 sig_type=std_logic lab=doutb}
C {lab_pin.sym} -420 140 0 0 {name=l50 sig_type=std_logic lab=dout}
C {lab_pin.sym} -380 170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 140 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 140 0 0 {name=KAp
W=0.55
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -160 110 0 1 {name=l53 sig_type=std_logic lab=doutb}
C {lab_pin.sym} -200 140 0 0 {name=l54 sig_type=std_logic lab=dout}
C {lab_pin.sym} -160 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 140 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=KBn
W=0.42
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 110 0 1 {name=l57 sig_type=std_logic lab=dout}
C {lab_pin.sym} 20 140 0 0 {name=l58 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 60 170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 140 0 0 {name=KBp
W=0.55
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 110 0 1 {name=l61 sig_type=std_logic lab=dout}
C {lab_pin.sym} 240 140 0 0 {name=l62 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 280 170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 140 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {iopin.sym} -900 -700 0 0 {name=p49 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p50 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p51 lab=sn}
C {ipin.sym} -900 -580 0 0 {name=p52 lab=rn}
C {opin.sym} -900 -540 0 0 {name=p53 lab=dout}
C {opin.sym} -900 -500 0 0 {name=p54 lab=doutb}
