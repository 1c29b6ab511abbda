v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_check.sch   bias-present check on the reference current} -200 -420 0 0 0.4 0.4 {}
T {trips at 82 nA of pin current at tt and at ss, 1.08 V, -40 C, and at 44 nA at ff, 1.32 V, 125 C} -200 -370 0 0 0.25 0.25 {}
T {draws nothing while enable is low: the copy is off with bias_p at vdd, the stack is off, the NAND holds bias_ok low} -200 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -180 -240 0 0 {name=p3 lab=bias_p}
C {devices/ipin.sym} -180 -210 0 0 {name=p4 lab=enable}
C {devices/opin.sym} -180 -180 0 0 {name=p5 lab=bias_ok}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=4.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=copy}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l2 lab=bias_p}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {copy of the reference: same 7/4.5 um as every unit, so it carries the pin current} 45 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=copy}
C {devices/lab_pin.sym} -20 0 0 1 {name=l6 lab=enable}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=stack1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {threshold: five 0.15/50 um in series, fully on by enable, sink 44 nA to 82 nA} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l9 lab=stack1}
C {devices/lab_pin.sym} -20 120 0 1 {name=l10 lab=enable}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=stack2}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l13 lab=stack2}
C {devices/lab_pin.sym} -20 240 0 1 {name=l14 lab=enable}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 lab=stack3}
C {devices/lab_pin.sym} 20 240 0 0 {name=l16 lab=vss}
T {250 um in all, because one 0.15/50 um device at vdd sinks 0.43 uA (tt)} 45 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN4 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=stack3}
C {devices/lab_pin.sym} -20 360 0 1 {name=l18 lab=enable}
C {devices/lab_pin.sym} 20 390 0 0 {name=l19 lab=stack4}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN5 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l21 lab=stack4}
C {devices/lab_pin.sym} -20 480 0 1 {name=l22 lab=enable}
C {devices/lab_pin.sym} 20 510 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l25 lab=nand}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l26 lab=copy}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l28 lab=vdd}
T {NAND with enable: bias_ok stays low while copy floats between readings} 645 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=nand}
C {devices/lab_pin.sym} 580 0 0 1 {name=l30 lab=enable}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l33 lab=nand}
C {devices/lab_pin.sym} 580 120 0 1 {name=l34 lab=copy}
C {devices/lab_pin.sym} 620 150 0 0 {name=l35 lab=nand_stack}
C {devices/lab_pin.sym} 620 120 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 0 {name=l37 lab=nand_stack}
C {devices/lab_pin.sym} 580 240 0 1 {name=l38 lab=enable}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 240 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l41 lab=bias_ok}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l42 lab=nand}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l44 lab=vdd}
T {output inverter} 1045 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 lab=bias_ok}
C {devices/lab_pin.sym} 980 0 0 1 {name=l46 lab=nand}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=vss}
