v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vinp dir=in}
T {vinp} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vinn dir=in}
T {vinn} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=preamp_on dir=in}
T {preamp_on} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clear dir=in}
T {clear} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_p dir=in}
T {bias_p} -56 34 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
T {outp} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
T {outn} 56 -26 0 1 0.15 0.15 {}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vdd dir=inout}
T {vdd} -48 46 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} -8 46 0 0 0.15 0.15 {}
T {@symname} -56 -80 0 0 0.2 0.2 {}
T {@name} -56 84 0 0 0.2 0.2 {}
