v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator's own StrongARM latch (clatch), SKY130: input pair M1/M2, cross-coupled
inverters M3-M6, reset PMOS M7-M10, and a tail of two: the clock switch M0 (12 x 1.5/0.15 um)
over M0b (160 units of 2/0.5 um on nb, a copy of the bias diode MB). Each latch node carries
about 53 fF, 42 fF of it the trim's units (ac probe), so the integration phase, the nodes
falling from VDD on the pair's current, sets most of the decision time. During a decision
M0b's units run in triode (its drain about 50 mV): a source resistance that limits the tail
current, and the current sets both the speed and the trim's effect (the pair's overdrive):
with 80 units the trim step was 0.64..0.89 of nominal over tt, ss, ff and the decision at ss
2.27 ns, with 160 units 0.83..0.98 and 2.18 ns (make sim FORM=short). The pair is 2 x 3/0.15 um:
against 2 x 1/0.15 um (with M0 8, M0b 80 units) 2 x 2 took the decision at ss from 2.66 to 2.22 ns
and the trim step at ff from 0.75 to 0.89 of nominal; 2 x 3 took about 0.2 ns more off the
extracted decision at ss and cut the trim step by about 15 % (the trim's bank 4 evened, see
trim.sch, gave that margin back); 2 x 4 cost noise (0.446 LSB at ss). M3/M4 are 3 x 2/0.15 um: regeneration,
not the integration, follows the decision extracted (lp/ln carry about 22 fF of wiring, 31 fF
at the max corner), and 2 um against 1 um took about 0.15 ns off the decision at ss postsim;
a wider M0b (3 um) or M0 changed nothing (the pair's current is set by the o3 common mode).
inp > inn keeps outp high and pulls outn low.} -560 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=M9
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
C {lab_pin.sym} -480 -270 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -520 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -350 -300 0 0 {name=M7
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
C {lab_pin.sym} -330 -270 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -370 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -330 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M5
W=0.84
L=0.15
nf=1
mult=3
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -270 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -300 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M6
W=0.84
L=0.15
nf=1
mult=3
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -300 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=M8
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
C {lab_pin.sym} 270 -270 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 230 -300 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 270 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M10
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
C {lab_pin.sym} 420 -270 0 1 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M3
W=2
L=0.15
nf=1
mult=3
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -130 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -100 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -70 0 1 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} -180 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M4
W=2
L=0.15
nf=1
mult=3
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -100 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -70 0 1 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M1
W=3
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
C {lab_pin.sym} -180 70 0 1 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} -220 100 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2
W=3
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
C {lab_pin.sym} 120 70 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 80 100 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 130 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 300 0 0 {name=M0
W=1.5
L=0.15
nf=1
mult=12
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -30 270 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -70 300 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} -30 330 0 1 {name=l43 sig_type=std_logic lab=ts}
C {lab_pin.sym} -30 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 460 0 0 {name=M0b
W=2
L=0.5
nf=1
mult=160
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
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
