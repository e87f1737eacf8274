v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -70 0 0 0.3 0.3 {}
T {@name} -50 -90 0 0 0.2 0.2 {}
L 4 -80 -40 80 -40 {}
L 4 -80 60 80 60 {}
L 4 -80 -40 -80 60 {}
L 4 80 -40 80 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
L 4 -100 -20 -80 -20 {}
T {vdd} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vss} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
L 4 -100 20 -80 20 {}
T {clk} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=clkb dir=out}
L 4 80 -20 100 -20 {}
T {clkb} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=clkbuf dir=out}
L 4 80 0 100 0 {}
T {clkbuf} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=lclk dir=out}
L 4 80 20 100 20 {}
T {lclk} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nb dir=in}
L 4 -100 40 -80 40 {}
T {nb} -75 34 0 0 0.15 0.15 {}
