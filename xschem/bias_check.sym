v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -40 30 -40 50 {}
B 5 -42.5 47.5 -37.5 52.5 {name=vdd dir=inout}
T {vdd} -48 16 0 0 0.15 0.15 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vss} -8 16 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=bias_p dir=in}
T {bias_p} -56 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=enable dir=in}
T {enable} -56 4 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=bias_ok dir=out}
T {bias_ok} 56 -6 0 1 0.15 0.15 {}
T {@symname} -56 -50 0 0 0.2 0.2 {}
T {@name} -56 54 0 0 0.2 0.2 {}
