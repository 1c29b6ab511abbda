v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=gate dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=sense dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=dummy dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=to_sense_b dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=to_dummy_b dir=in}
T {@symname} -35 -35 0 0 0.2 0.2 {}
T {@name} -35 -10 0 0 0.2 0.2 {}
