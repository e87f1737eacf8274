v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -170 0 0 0.3 0.3 {}
T {@name} -50 -190 0 0 0.2 0.2 {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=top dir=inout}
L 4 -100 -120 -80 -120 {}
T {top} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=b8 dir=inout}
L 4 -100 -100 -80 -100 {}
T {b8} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=b7 dir=inout}
L 4 -100 -80 -80 -80 {}
T {b7} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b6 dir=inout}
L 4 -100 -60 -80 -60 {}
T {b6} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b5 dir=inout}
L 4 -100 -40 -80 -40 {}
T {b5} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b4 dir=inout}
L 4 -100 -20 -80 -20 {}
T {b4} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=br dir=inout}
L 4 -100 0 -80 0 {}
T {br} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b3 dir=inout}
L 4 -100 20 -80 20 {}
T {b3} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b2 dir=inout}
L 4 -100 40 -80 40 {}
T {b2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b1 dir=inout}
L 4 -100 60 -80 60 {}
T {b1} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=b0 dir=inout}
L 4 -100 80 -80 80 {}
T {b0} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=bx dir=inout}
L 4 -100 100 -80 100 {}
T {bx} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
L 4 -100 120 -80 120 {}
T {vss} -75 114 0 0 0.15 0.15 {}
