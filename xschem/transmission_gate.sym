v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 -20 50 -20 30 {}
L 4 20 50 20 30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=ctrl dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=vdd dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {@symname} -35 -25 0 0 0.2 0.2 {}
T {@name} -35 10 0 0 0.2 0.2 {}
