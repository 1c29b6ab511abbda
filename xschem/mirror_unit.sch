v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_unit.sch   one current unit with two steering switches} -200 -340 0 0 0.4 0.4 {}
T {unit: 7/4.5 um, 31.5 um2 for 0.6 % matching, gm/Id 17 /V at 0.5 uA and tt} -200 -290 0 0 0.25 0.25 {}
T {steering: 0.3/0.13 um, sets the gate-edge junction leakage of 15 off switches to 0.42 nA at ff and 125 C} 160 -290 0 0 0.25 0.25 {}
T {no cascode: 0.28 V is left across the unit at ss, 1.08 V and -40 C} -200 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -220 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -180 -190 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=sense}
C {devices/iopin.sym} -180 -130 0 0 {name=p4 lab=dummy}
C {devices/ipin.sym} -180 -100 0 0 {name=p5 lab=to_sense_b}
C {devices/ipin.sym} -180 -70 0 0 {name=p6 lab=to_dummy_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=4.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=drain}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=to_sense_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=sense}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=drain}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=to_dummy_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=dummy}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
