v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disar-rc comparator clock generator, SKY130: clkb and clkbuf drive the preamplifier memory
switches (closed while clk is low); the latch clock lclk = clk AND (clk delayed by a limited
current into Cd and an inverter, then N1 and I4): it rises a set time after the memory
switches open, so the preamplifier settles first, and falls with clk. The delay: clkbuf high
lets Ns and Nc in series discharge rc, precharged by Pc while clk is low, to the switching
point of I3. Ns is a weak switch (0.5/0.8 um) and sets the current at ss and tt, so the delay
follows the corner as the preamplifier's settling does; Nc (7 units of 4/1 um on nb, a mirror
of the bias diode) caps the current at ff. The gain at the decision is what the delay buys:
make sim FORM=short 4.93, 4.28, 5.06 (tt, ss, ff; clk to lclk 0.96 ns at ss), postsim
5.36, 4.11, 5.08. Extracted, rc carries about 9 fF of wiring (14 fF at the max corner) and
the preamplifiers settle about half as fast, so the delay stretches about 2x at ss (lclk 1.85 ns
postsim): Cd stays large (2.6/1 um) so that the wiring adds a smaller share, and Ns is widened
instead (Cd 1.8 um with Ns 0.42 um gave a gain of 3.66 at ss on the schematic, noise 0.43 LSB,
and moved lclk only 0.1 ns postsim). I1 (4), I2 (6), N1's NMOS (3) and I4 (6 fingers) drive
clkb, clkbuf, lclkb and lclk with their 20 to 40 fF of wiring.} } -560 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=I1n
W=0.84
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
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 0 {name=I1p
W=1.68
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
C {lab_pin.sym} -160 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -160 -270 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -300 0 0 {name=I2n
W=0.84
L=0.15
nf=1
mult=6
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -330 0 1 {name=l9 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 60 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=I2p
W=1.68
L=0.15
nf=1
mult=6
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -300 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 -270 0 1 {name=l15 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 280 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -620 -300 0 0 {name=Pc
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
C {lab_pin.sym} -600 -330 0 1 {name=l17 sig_type=std_logic lab=rc}
C {lab_pin.sym} -640 -300 0 0 {name=l18 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -600 -270 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -620 -80 0 0 {name=Ns
W=0.5
L=0.8
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -600 -110 0 1 {name=l63 sig_type=std_logic lab=rc}
C {lab_pin.sym} -640 -80 0 0 {name=l64 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -600 -50 0 1 {name=l65 sig_type=std_logic lab=dx}
C {lab_pin.sym} -600 -80 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -620 140 0 0 {name=Nc
W=4
L=1
nf=1
mult=7
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -600 110 0 1 {name=l67 sig_type=std_logic lab=dx}
C {lab_pin.sym} -640 140 0 0 {name=l68 sig_type=std_logic lab=nb}
C {lab_pin.sym} -600 170 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 140 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -180 -80 0 0 {name=Cd
W=2.6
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
C {lab_pin.sym} -160 -110 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -80 0 0 {name=l20 sig_type=std_logic lab=rc}
C {lab_pin.sym} -160 -50 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -80 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=I3n
W=0.64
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
C {lab_pin.sym} 60 -110 0 1 {name=l23 sig_type=std_logic lab=dclk}
C {lab_pin.sym} 20 -80 0 0 {name=l24 sig_type=std_logic lab=rc}
C {lab_pin.sym} 60 -50 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -80 0 0 {name=I3p
W=1.26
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
C {lab_pin.sym} 280 -110 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -80 0 0 {name=l28 sig_type=std_logic lab=rc}
C {lab_pin.sym} 280 -50 0 1 {name=l29 sig_type=std_logic lab=dclk}
C {lab_pin.sym} 280 -80 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 140 0 0 {name=N1pa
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
C {lab_pin.sym} -380 110 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 140 0 0 {name=l32 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -380 170 0 1 {name=l33 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} -380 140 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -180 140 0 0 {name=N1pb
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
C {lab_pin.sym} -160 110 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 140 0 0 {name=l36 sig_type=std_logic lab=dclk}
C {lab_pin.sym} -160 170 0 1 {name=l37 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} -160 140 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=N1na
W=0.84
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
C {lab_pin.sym} 60 110 0 1 {name=l39 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 20 140 0 0 {name=l40 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 60 170 0 1 {name=l41 sig_type=std_logic lab=N1x}
C {lab_pin.sym} 60 140 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 140 0 0 {name=N1nb
W=0.84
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
C {lab_pin.sym} 280 110 0 1 {name=l43 sig_type=std_logic lab=N1x}
C {lab_pin.sym} 240 140 0 0 {name=l44 sig_type=std_logic lab=dclk}
C {lab_pin.sym} 280 170 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 140 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=I4n
W=1
L=0.15
nf=1
mult=6
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 110 0 1 {name=l47 sig_type=std_logic lab=lclk}
C {lab_pin.sym} 460 140 0 0 {name=l48 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 500 170 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 140 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 140 0 0 {name=I4p
W=2
L=0.15
nf=1
mult=6
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 140 0 0 {name=l52 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 720 170 0 1 {name=l53 sig_type=std_logic lab=lclk}
C {lab_pin.sym} 720 140 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {iopin.sym} -900 -700 0 0 {name=p55 lab=vdd}
C {iopin.sym} -900 -660 0 0 {name=p56 lab=vss}
C {ipin.sym} -900 -620 0 0 {name=p57 lab=clk}
C {opin.sym} -900 -580 0 0 {name=p58 lab=clkb}
C {opin.sym} -900 -540 0 0 {name=p59 lab=clkbuf}
C {opin.sym} -900 -500 0 0 {name=p60 lab=lclk}
C {ipin.sym} -900 -460 0 0 {name=p71 lab=nb}
