v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -80 0 0 0.3 0.3 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=sn dir=in}
L 4 -100 10 -80 10 {}
T {sn} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rn dir=in}
L 4 -100 30 -80 30 {}
T {rn} -75 24 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=dout dir=out}
L 4 80 -30 100 -30 {}
T {dout} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=doutb dir=out}
L 4 80 -10 100 -10 {}
T {doutb} 75 -16 0 1 0.15 0.15 {}
