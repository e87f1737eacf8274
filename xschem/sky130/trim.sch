v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator offset trim, offset binary, SKY130: the word t4..t0 (0..31; the bench's
code is the word less 16). Bit k is two banks of 2^k NMOS gate capacitors, one on outn and one
on outp, whose sources and drains their drivers pull low to switch the bank on: t_k = 1 puts
the outn bank on and the outp bank off, t_k = 0 the reverse. Each code step moves one unit
from outp to outn (the trip point moves up), and the latch nodes carry the same total trim
capacitance at every code. The word 16 (code 0) has 16 units on outn and 15 on outp: the
centring pair (Cf on outp, always on; Cg on outn, always off) evens the two nodes there, so
code 0 adds no offset and the codes run -16..15 steps about it.
Drivers: an inverter of the bank's multiplicity on either side (outn's from t_k, outp's
behind the small inverter E), so every unit sees the same source impedance.
Unit 0.42/0.6 um: about 2.1 fF on and 0.5 fF off, so a step moves about 1.6 fF on a 53 fF
latch node (ac probe). A long, narrow unit puts less of its capacitance in the overlaps, which
are the same on and off: 0.42/0.5 um against 0.8/0.2 um gave steps 1.5x larger at about the
same decision time; 0.42/1.0 um only 1.3x larger again, and the decision at ss 0.5 ns longer
(the trim's units are most of the latch node's capacitance).
Bank 4's units are 0.43/0.6 um: with 0.42 the extraction's step from code -1 to 0 (bank 4
against banks 0-3 and Cf) came out about 0.7 of the others (0.547 against 0.78 LSB at tt), as if
bank 4 counted about 0.3 unit (2 %) short; the cause was not found (the extracted units are the
same finger by finger). 0.43 evens that step extracted; on the schematic it is then about 1.4x
the others.} -560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=E0n
W=0.64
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
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=t0}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 0 {name=E0p
W=0.84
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
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=t0}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=Dn0n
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
C {lab_pin.sym} -380 -110 0 1 {name=l9 sig_type=std_logic lab=cn0}
C {lab_pin.sym} -420 -80 0 0 {name=l10 sig_type=std_logic lab=t0}
C {lab_pin.sym} -380 -50 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 -80 0 0 {name=Dn0p
W=0.42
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
C {lab_pin.sym} -160 -110 0 1 {name=l13 sig_type=std_logic lab=cn0}
C {lab_pin.sym} -200 -80 0 0 {name=l14 sig_type=std_logic lab=t0}
C {lab_pin.sym} -160 -50 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -80 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=Cn0
W=0.42
L=0.6
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -110 0 1 {name=l17 sig_type=std_logic lab=cn0}
C {lab_pin.sym} 20 -80 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 60 -50 0 1 {name=l19 sig_type=std_logic lab=cn0}
C {lab_pin.sym} 60 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 140 0 0 {name=Dp0n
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
C {lab_pin.sym} -380 110 0 1 {name=l21 sig_type=std_logic lab=cp0}
C {lab_pin.sym} -420 140 0 0 {name=l22 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -380 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 140 0 0 {name=Dp0p
W=0.42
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
C {lab_pin.sym} -160 110 0 1 {name=l25 sig_type=std_logic lab=cp0}
C {lab_pin.sym} -200 140 0 0 {name=l26 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -160 170 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 140 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=Cp0
W=0.42
L=0.6
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 110 0 1 {name=l29 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 20 140 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 60 170 0 1 {name=l31 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 60 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=E1n
W=0.64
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
C {lab_pin.sym} 720 -330 0 1 {name=l33 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 680 -300 0 0 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 -270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -300 0 0 {name=E1p
W=0.84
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
C {lab_pin.sym} 940 -330 0 1 {name=l37 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 900 -300 0 0 {name=l38 sig_type=std_logic lab=t1}
C {lab_pin.sym} 940 -270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=Dn1n
W=0.42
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
C {lab_pin.sym} 720 -110 0 1 {name=l41 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 680 -80 0 0 {name=l42 sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 -50 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -80 0 0 {name=Dn1p
W=0.42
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
C {lab_pin.sym} 940 -110 0 1 {name=l45 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 900 -80 0 0 {name=l46 sig_type=std_logic lab=t1}
C {lab_pin.sym} 940 -50 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -80 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -80 0 0 {name=Cn1
W=0.42
L=0.6
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -110 0 1 {name=l49 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 1120 -80 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 -50 0 1 {name=l51 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 1160 -80 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=Dp1n
W=0.42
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
C {lab_pin.sym} 720 110 0 1 {name=l53 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 680 140 0 0 {name=l54 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 720 170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 140 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 140 0 0 {name=Dp1p
W=0.42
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
C {lab_pin.sym} 940 110 0 1 {name=l57 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 900 140 0 0 {name=l58 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 940 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 140 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=Cp1
W=0.42
L=0.6
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 110 0 1 {name=l61 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 1120 140 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 170 0 1 {name=l63 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 1160 140 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=E2n
W=0.64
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
C {lab_pin.sym} 1820 -330 0 1 {name=l65 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1780 -300 0 0 {name=l66 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 -270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -300 0 0 {name=E2p
W=0.84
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
C {lab_pin.sym} 2040 -330 0 1 {name=l69 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2000 -300 0 0 {name=l70 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2040 -270 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -300 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=Dn2n
W=0.42
L=0.15
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -110 0 1 {name=l73 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 1780 -80 0 0 {name=l74 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 -50 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -80 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -80 0 0 {name=Dn2p
W=0.42
L=0.15
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 -110 0 1 {name=l77 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 2000 -80 0 0 {name=l78 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2040 -50 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -80 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -80 0 0 {name=Cn2
W=0.42
L=0.6
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -110 0 1 {name=l81 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 2220 -80 0 0 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2260 -50 0 1 {name=l83 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 2260 -80 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=Dp2n
W=0.42
L=0.15
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 110 0 1 {name=l85 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 1780 140 0 0 {name=l86 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1820 170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 140 0 0 {name=Dp2p
W=0.42
L=0.15
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 110 0 1 {name=l89 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 2000 140 0 0 {name=l90 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2040 170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 140 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 140 0 0 {name=Cp2
W=0.42
L=0.6
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 110 0 1 {name=l93 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 2220 140 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2260 170 0 1 {name=l95 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 2260 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=E3n
W=0.64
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
C {lab_pin.sym} 2920 -330 0 1 {name=l97 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2880 -300 0 0 {name=l98 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2920 -270 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -300 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -300 0 0 {name=E3p
W=0.84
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
C {lab_pin.sym} 3140 -330 0 1 {name=l101 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 3100 -300 0 0 {name=l102 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3140 -270 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 -300 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -80 0 0 {name=Dn3n
W=0.42
L=0.15
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 -110 0 1 {name=l105 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 2880 -80 0 0 {name=l106 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2920 -50 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -80 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -80 0 0 {name=Dn3p
W=0.42
L=0.15
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3140 -110 0 1 {name=l109 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 3100 -80 0 0 {name=l110 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3140 -50 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 -80 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -80 0 0 {name=Cn3
W=0.42
L=0.6
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3360 -110 0 1 {name=l113 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 3320 -80 0 0 {name=l114 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3360 -50 0 1 {name=l115 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 3360 -80 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 140 0 0 {name=Dp3n
W=0.42
L=0.15
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 110 0 1 {name=l117 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 2880 140 0 0 {name=l118 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2920 170 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 140 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 140 0 0 {name=Dp3p
W=0.42
L=0.15
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3140 110 0 1 {name=l121 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 3100 140 0 0 {name=l122 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 3140 170 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 140 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3340 140 0 0 {name=Cp3
W=0.42
L=0.6
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3360 110 0 1 {name=l125 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 3320 140 0 0 {name=l126 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3360 170 0 1 {name=l127 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 3360 140 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -300 0 0 {name=E4n
W=0.64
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
C {lab_pin.sym} 4020 -330 0 1 {name=l129 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 3980 -300 0 0 {name=l130 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4020 -270 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -300 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -300 0 0 {name=E4p
W=0.84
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
C {lab_pin.sym} 4240 -330 0 1 {name=l133 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 4200 -300 0 0 {name=l134 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4240 -270 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 -300 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -80 0 0 {name=Dn4n
W=0.42
L=0.15
nf=1
mult=16
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 -110 0 1 {name=l137 sig_type=std_logic lab=cn4}
C {lab_pin.sym} 3980 -80 0 0 {name=l138 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4020 -50 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -80 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -80 0 0 {name=Dn4p
W=0.42
L=0.15
nf=1
mult=16
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4240 -110 0 1 {name=l141 sig_type=std_logic lab=cn4}
C {lab_pin.sym} 4200 -80 0 0 {name=l142 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4240 -50 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 -80 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -80 0 0 {name=Cn4
W=0.43
L=0.6
nf=1
mult=16
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4460 -110 0 1 {name=l145 sig_type=std_logic lab=cn4}
C {lab_pin.sym} 4420 -80 0 0 {name=l146 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4460 -50 0 1 {name=l147 sig_type=std_logic lab=cn4}
C {lab_pin.sym} 4460 -80 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 140 0 0 {name=Dp4n
W=0.42
L=0.15
nf=1
mult=16
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 110 0 1 {name=l149 sig_type=std_logic lab=cp4}
C {lab_pin.sym} 3980 140 0 0 {name=l150 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 4020 170 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 140 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4220 140 0 0 {name=Dp4p
W=0.42
L=0.15
nf=1
mult=16
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4240 110 0 1 {name=l153 sig_type=std_logic lab=cp4}
C {lab_pin.sym} 4200 140 0 0 {name=l154 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 4240 170 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 140 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4440 140 0 0 {name=Cp4
W=0.43
L=0.6
nf=1
mult=16
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4460 110 0 1 {name=l157 sig_type=std_logic lab=cp4}
C {lab_pin.sym} 4420 140 0 0 {name=l158 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4460 170 0 1 {name=l159 sig_type=std_logic lab=cp4}
C {lab_pin.sym} 4460 140 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -80 0 0 {name=Cg
W=0.42
L=0.6
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5220 -110 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 -80 0 0 {name=l162 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5220 -50 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -80 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 140 0 0 {name=Cf
W=0.42
L=0.6
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5220 110 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 140 0 0 {name=l166 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5220 170 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 140 0 1 {name=l168 sig_type=std_logic lab=vss}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p3 lab=t0}
C {ipin.sym} -900 -580 0 0 {name=p4 lab=t1}
C {ipin.sym} -900 -540 0 0 {name=p5 lab=t2}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=t3}
C {ipin.sym} -900 -460 0 0 {name=p7 lab=t4}
C {iopin.sym} -900 -420 0 0 {name=p8 lab=outp}
C {iopin.sym} -900 -380 0 0 {name=p9 lab=outn}
