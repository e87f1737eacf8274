v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -150 0 0 0.3 0.3 {}
T {@name} -50 -170 0 0 0.2 0.2 {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 4 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 4 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=in}
L 4 -100 -60 -80 -60 {}
T {ibias} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
L 4 -100 -40 -80 -40 {}
T {clk} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim0 dir=in}
L 4 -100 20 -80 20 {}
T {trim0} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim1 dir=in}
L 4 -100 40 -80 40 {}
T {trim1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim2 dir=in}
L 4 -100 60 -80 60 {}
T {trim2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim3 dir=in}
L 4 -100 80 -80 80 {}
T {trim3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim4 dir=in}
L 4 -100 100 -80 100 {}
T {trim4} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=dout dir=out}
L 4 80 -100 100 -100 {}
T {dout} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=doutb dir=out}
L 4 80 -80 100 -80 {}
T {doutb} 75 -86 0 1 0.15 0.15 {}
