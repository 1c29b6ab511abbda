v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_latch.sch   PMOS-input StrongARM, resets while strobe is low} -200 -420 0 0 0.4 0.4 {}
T {set_n falls when inp is above inn} 400 -360 0 0 0.25 0.25 {}
C {devices/ipin.sym} -180 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -180 -270 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -180 -240 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -180 -210 0 0 {name=p4 lab=set_n}
C {devices/opin.sym} -180 -180 0 0 {name=p5 lab=reset_n}
C {devices/opin.sym} -180 -150 0 0 {name=p6 lab=decided}
C {devices/iopin.sym} -180 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -180 -90 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=strobe_b}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l2 lab=strobe}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {strobe inverter} 45 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=strobe_b}
C {devices/lab_pin.sym} -20 0 0 1 {name=l6 lab=strobe}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {strobe inverter} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 120 0 1 {name=l10 lab=strobe_b}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=vdd}
T {tail: 1/0.5 um, integration about 0.5 ns} 45 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=pa}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l14 lab=inp}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l16 lab=vdd}
T {input pair: PMOS suits the preamp output CM of 0.2 to 0.35 V; 4/0.5 um keeps its offset small after the preamp gain} 445 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l18 lab=inn}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {input pair: as M1} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l21 lab=oa}
C {devices/lab_pin.sym} 380 120 0 1 {name=l22 lab=ob}
C {devices/lab_pin.sym} 420 90 0 0 {name=l23 lab=pa}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 lab=vdd}
T {cross PMOS} 445 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=ob}
C {devices/lab_pin.sym} 380 240 0 1 {name=l26 lab=oa}
C {devices/lab_pin.sym} 420 210 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 420 240 0 0 {name=l28 lab=vdd}
T {cross PMOS} 445 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=oa}
C {devices/lab_pin.sym} 380 360 0 1 {name=l30 lab=ob}
C {devices/lab_pin.sym} 420 390 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 360 0 0 {name=l32 lab=vss}
T {cross NMOS} 445 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l33 lab=ob}
C {devices/lab_pin.sym} 380 480 0 1 {name=l34 lab=oa}
C {devices/lab_pin.sym} 420 510 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l36 lab=vss}
T {cross NMOS} 445 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l37 lab=pa}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l38 lab=strobe_b}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l40 lab=vss}
T {reset, minimum} 845 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 lab=pb}
C {devices/lab_pin.sym} 780 0 0 1 {name=l42 lab=strobe_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 lab=vss}
T {reset, minimum} 845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l45 lab=oa}
C {devices/lab_pin.sym} 780 120 0 1 {name=l46 lab=strobe_b}
C {devices/lab_pin.sym} 820 150 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l48 lab=vss}
T {reset, minimum} 845 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l49 lab=ob}
C {devices/lab_pin.sym} 780 240 0 1 {name=l50 lab=strobe_b}
C {devices/lab_pin.sym} 820 270 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 240 0 0 {name=l52 lab=vss}
T {reset, minimum} 845 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MOP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l53 lab=set_n}
C {devices/lab_pin.sym} 1180 -120 0 1 {name=l54 lab=ob}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l56 lab=vdd}
T {output inverter} 1245 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MON1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l57 lab=set_n}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l58 lab=ob}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
T {output inverter} 1245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l61 lab=reset_n}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l62 lab=oa}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l64 lab=vdd}
T {output inverter} 1245 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l65 lab=reset_n}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l66 lab=oa}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l68 lab=vss}
T {output inverter} 1245 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=MDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l69 lab=decided}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l70 lab=set_n}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l72 lab=vdd}
T {decided NAND, minimum} 1645 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l73 lab=decided}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l74 lab=reset_n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l76 lab=vdd}
T {decided NAND, minimum} 1645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l77 lab=decided}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l78 lab=set_n}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l79 lab=stack_d}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l80 lab=vss}
T {decided NAND, minimum} 1645 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l81 lab=stack_d}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l82 lab=reset_n}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l84 lab=vss}
T {decided NAND, minimum} 1645 230 0 0 0.2 0.2 {}
