v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator output latch: each latch node drives two inverters (the same
load on both nodes whatever the last decision), then the cross-coupled NAND2 (set by sn =
latch outn low, reset by rn = latch outp low; both high while the latch resets, so the
result is held through the next reset), then output inverters. The input inverters (2 fingers) drive the tracks to the SR latch.
inp > inn gives dout high.} -560 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=ICn
W=1.5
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
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=snb}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=sn}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 0 {name=ICp
W=1.68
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
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=snb}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -300 0 0 {name=IDn
W=1.5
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
C {lab_pin.sym} 60 -330 0 1 {name=l9 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=rn}
C {lab_pin.sym} 60 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=IDp
W=1.68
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
C {lab_pin.sym} 280 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -300 0 0 {name=l14 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 -270 0 1 {name=l15 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 280 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=IEn
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=IEp
W=1.68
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
C {lab_pin.sym} 720 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l22 sig_type=std_logic lab=snb}
C {lab_pin.sym} 720 -270 0 1 {name=l23 sig_type=std_logic lab=snbb}
C {lab_pin.sym} 720 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=IFn
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=IFp
W=1.68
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
C {lab_pin.sym} 1160 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l30 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 1160 -270 0 1 {name=l31 sig_type=std_logic lab=rnbb}
C {lab_pin.sym} 1160 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -80 0 0 {name=NApa
W=1.68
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
C {lab_pin.sym} -380 -110 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -80 0 0 {name=l34 sig_type=std_logic lab=snbb}
C {lab_pin.sym} -380 -50 0 1 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} -380 -80 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -180 -80 0 0 {name=NApb
W=1.68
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
C {lab_pin.sym} -160 -110 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -80 0 0 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} -160 -50 0 1 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} -160 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=NAna
W=1.5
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
C {lab_pin.sym} 60 -110 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -80 0 0 {name=l42 sig_type=std_logic lab=snbb}
C {lab_pin.sym} 60 -50 0 1 {name=l43 sig_type=std_logic lab=NAx}
C {lab_pin.sym} 60 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -80 0 0 {name=NAnb
W=1.5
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
C {lab_pin.sym} 280 -110 0 1 {name=l45 sig_type=std_logic lab=NAx}
C {lab_pin.sym} 240 -80 0 0 {name=l46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 -50 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=NBpa
W=1.68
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
C {lab_pin.sym} 500 -110 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -80 0 0 {name=l50 sig_type=std_logic lab=rnbb}
C {lab_pin.sym} 500 -50 0 1 {name=l51 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 -80 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=NBpb
W=1.68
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
C {lab_pin.sym} 720 -110 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -80 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 -50 0 1 {name=l55 sig_type=std_logic lab=qb}
C {lab_pin.sym} 720 -80 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=NBna
W=1.5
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
C {lab_pin.sym} 940 -110 0 1 {name=l57 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 -80 0 0 {name=l58 sig_type=std_logic lab=rnbb}
C {lab_pin.sym} 940 -50 0 1 {name=l59 sig_type=std_logic lab=NBx}
C {lab_pin.sym} 940 -80 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -80 0 0 {name=NBnb
W=1.5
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
C {lab_pin.sym} 1160 -110 0 1 {name=l61 sig_type=std_logic lab=NBx}
C {lab_pin.sym} 1120 -80 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1160 -50 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -80 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 140 0 0 {name=IAn
W=1.5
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
C {lab_pin.sym} -380 110 0 1 {name=l65 sig_type=std_logic lab=dout}
C {lab_pin.sym} -420 140 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} -380 170 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 140 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 140 0 0 {name=IAp
W=1.68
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
C {lab_pin.sym} -160 110 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 140 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} -160 170 0 1 {name=l71 sig_type=std_logic lab=dout}
C {lab_pin.sym} -160 140 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=IBn
W=1.5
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
C {lab_pin.sym} 60 110 0 1 {name=l73 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 20 140 0 0 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 170 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 140 0 0 {name=IBp
W=1.68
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
C {lab_pin.sym} 280 110 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 170 0 1 {name=l79 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 280 140 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {iopin.sym} -900 -700 0 0 {name=p81 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p82 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p83 lab=sn}
C {ipin.sym} -900 -580 0 0 {name=p84 lab=rn}
C {opin.sym} -900 -540 0 0 {name=p85 lab=dout}
C {opin.sym} -900 -500 0 0 {name=p86 lab=doutb}
