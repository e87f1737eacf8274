v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -130 0 0 0.3 0.3 {}
T {@name} -50 -150 0 0 0.2 0.2 {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {vdd} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {vss} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t0 dir=in}
L 4 -100 -40 -80 -40 {}
T {t0} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t1 dir=in}
L 4 -100 -20 -80 -20 {}
T {t1} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=t2 dir=in}
L 4 -100 0 -80 0 {}
T {t2} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t3 dir=in}
L 4 -100 20 -80 20 {}
T {t3} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t4 dir=in}
L 4 -100 40 -80 40 {}
T {t4} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outp dir=inout}
L 4 -100 60 -80 60 {}
T {outp} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outn dir=inout}
L 4 -100 80 -80 80 {}
T {outn} -75 74 0 0 0.15 0.15 {}
