v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch   NAND latch holding the decision} -200 -420 0 0 0.4 0.4 {}
T {both inputs high hold the state} 400 -360 0 0 0.25 0.25 {}
C {devices/ipin.sym} -180 -300 0 0 {name=p1 lab=set_n}
C {devices/ipin.sym} -180 -270 0 0 {name=p2 lab=reset_n}
C {devices/opin.sym} -180 -240 0 0 {name=p3 lab=q}
C {devices/opin.sym} -180 -210 0 0 {name=p4 lab=q_b}
C {devices/iopin.sym} -180 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -180 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=q}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l2 lab=set_n}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {NAND to q} 45 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} -20 0 0 1 {name=l6 lab=q_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {NAND to q} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} -20 120 0 1 {name=l10 lab=set_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=stack_q}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
T {NAND to q: stacked, twice minimum} 45 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l13 lab=stack_q}
C {devices/lab_pin.sym} -20 240 0 1 {name=l14 lab=q_b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l16 lab=vss}
T {NAND to q} 45 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l17 lab=q_b}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l18 lab=reset_n}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l20 lab=vdd}
T {NAND to q_b} 445 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l21 lab=q_b}
C {devices/lab_pin.sym} 380 0 0 1 {name=l22 lab=q}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
T {NAND to q_b} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l25 lab=q_b}
C {devices/lab_pin.sym} 380 120 0 1 {name=l26 lab=reset_n}
C {devices/lab_pin.sym} 420 150 0 0 {name=l27 lab=stack_b}
C {devices/lab_pin.sym} 420 120 0 0 {name=l28 lab=vss}
T {NAND to q_b} 445 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l29 lab=stack_b}
C {devices/lab_pin.sym} 380 240 0 1 {name=l30 lab=q}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 240 0 0 {name=l32 lab=vss}
T {NAND to q_b} 445 230 0 0 0.2 0.2 {}
