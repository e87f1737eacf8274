v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -90 0 0 0.3 0.3 {}
T {@name} -50 -110 0 0 0.2 0.2 {}
L 4 -80 -60 80 -60 {}
L 4 -80 80 80 80 {}
L 4 -80 -60 -80 80 {}
L 4 80 -60 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 4 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
L 4 -100 20 -80 20 {}
T {inp} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
L 4 -100 40 -80 40 {}
T {inn} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
L 4 80 -40 100 -40 {}
T {outp} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
L 4 80 -20 100 -20 {}
T {outn} 75 -26 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nb dir=in}
L 4 -100 60 -80 60 {}
T {nb} -75 54 0 0 0.15 0.15 {}
