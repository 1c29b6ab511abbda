v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission_gate.sch   switch with its own control inverter} -200 -340 0 0 0.4 0.4 {}
T {inverter: small, drives only the switch pair} -200 -290 0 0 0.25 0.25 {}
T {switch: 0.5/1.0 um at L = 0.13 um, 4 kOhm at 0.2 V and 6 kOhm at 0.8 V
at ss, 1.08 V, -40 C. The PMOS is kept narrow because its drain junction
leaks about 0.11 nA per um at ff, 125 C into a held top plate.} 200 -310 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -220 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -180 -190 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -180 -160 0 0 {name=p3 lab=ctrl}
C {devices/iopin.sym} -180 -130 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -180 -100 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 lab=ctrl}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=ctrl_b}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=ctrl_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ctrl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l10 lab=ctrl}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 240 0 0 0 {name=l14 lab=ctrl_b}
C {devices/lab_pin.sym} 280 30 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=vdd}
