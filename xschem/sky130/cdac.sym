v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -290 0 0 0.3 0.3 {}
T {@name} -50 -310 0 0 0.2 0.2 {}
L 4 -80 -260 80 -260 {}
L 4 -80 260 80 260 {}
L 4 -80 -260 -80 260 {}
L 4 80 -260 80 260 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=topp dir=inout}
L 4 -100 -240 -80 -240 {}
T {topp} -75 -246 0 0 0.15 0.15 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=topn dir=inout}
L 4 -100 -220 -80 -220 {}
T {topn} -75 -226 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=bp8 dir=inout}
L 4 -100 -200 -80 -200 {}
T {bp8} -75 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=bp7 dir=inout}
L 4 -100 -180 -80 -180 {}
T {bp7} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=bp6 dir=inout}
L 4 -100 -160 -80 -160 {}
T {bp6} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=bp5 dir=inout}
L 4 -100 -140 -80 -140 {}
T {bp5} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=bp4 dir=inout}
L 4 -100 -120 -80 -120 {}
T {bp4} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=bpr dir=inout}
L 4 -100 -100 -80 -100 {}
T {bpr} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bp3 dir=inout}
L 4 -100 -80 -80 -80 {}
T {bp3} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bp2 dir=inout}
L 4 -100 -60 -80 -60 {}
T {bp2} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bp1 dir=inout}
L 4 -100 -40 -80 -40 {}
T {bp1} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bp0 dir=inout}
L 4 -100 -20 -80 -20 {}
T {bp0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bpx dir=inout}
L 4 -100 0 -80 0 {}
T {bpx} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=bn8 dir=inout}
L 4 -100 20 -80 20 {}
T {bn8} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bn7 dir=inout}
L 4 -100 40 -80 40 {}
T {bn7} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bn6 dir=inout}
L 4 -100 60 -80 60 {}
T {bn6} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bn5 dir=inout}
L 4 -100 80 -80 80 {}
T {bn5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=bn4 dir=inout}
L 4 -100 100 -80 100 {}
T {bn4} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=bnr dir=inout}
L 4 -100 120 -80 120 {}
T {bnr} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=bn3 dir=inout}
L 4 -100 140 -80 140 {}
T {bn3} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=bn2 dir=inout}
L 4 -100 160 -80 160 {}
T {bn2} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=bn1 dir=inout}
L 4 -100 180 -80 180 {}
T {bn1} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=bn0 dir=inout}
L 4 -100 200 -80 200 {}
T {bn0} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=bnx dir=inout}
L 4 -100 220 -80 220 {}
T {bnx} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vss dir=inout}
L 4 -100 240 -80 240 {}
T {vss} -75 234 0 0 0.15 0.15 {}
