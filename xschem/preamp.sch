v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch   PMOS-input preamplifier with enable} -200 -420 0 0 0.4 0.4 {}
T {outp rises when vinp is above vinn} 400 -360 0 0 0.25 0.25 {}
T {The load gates set the output pole near 0.6 MHz, which limits the noise.} 400 -330 0 0 0.25 0.25 {}
T {clear shorts the outputs once the latch has decided, so every bit cycle settles from zero.} 400 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -180 -300 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -180 -270 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} -180 -240 0 0 {name=p3 lab=preamp_on}
C {devices/ipin.sym} -180 -210 0 0 {name=p4 lab=clear}
C {devices/ipin.sym} -180 -180 0 0 {name=p5 lab=bias_p}
C {devices/opin.sym} -180 -150 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -180 -120 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -180 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -180 -60 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MT1 l=4.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l2 lab=bias_p}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {tail unit: same 7/4.5 um as the bias diode, 0.5 uA} 45 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT2 l=4.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 0 0 1 {name=l6 lab=bias_p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {tail unit: second 0.5 uA} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MT3 l=4.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 120 0 1 {name=l10 lab=bias_p}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=vdd}
T {tail unit: third 0.5 uA} 45 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=common}
C {devices/lab_pin.sym} -20 240 0 1 {name=l14 lab=on_b}
C {devices/lab_pin.sym} 20 210 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 240 0 0 {name=l16 lab=vdd}
T {enable: drops under 5 mV at 1.5 uA} 45 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l17 lab=on_b}
C {devices/lab_pin.sym} -20 360 0 1 {name=l18 lab=preamp_on}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=vdd}
T {enable inverter, minimum} 45 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l21 lab=on_b}
C {devices/lab_pin.sym} -20 480 0 1 {name=l22 lab=preamp_on}
C {devices/lab_pin.sym} 20 510 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l24 lab=vss}
T {enable inverter, minimum} 45 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MA l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l26 lab=vinp}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l27 lab=common}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l28 lab=common}
T {input: wide for weak inversion, VSG 0.39 V at ss cold, so CM 0.6 V fits at 1.08 V; own n-well at the source} 445 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 380 0 0 1 {name=l30 lab=vinn}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l31 lab=common}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 lab=common}
T {input: as MA} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MDA l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 380 120 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} 420 150 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l36 lab=vss}
T {diode load: 2/10 um, low gm/Id keeps its noise under the pair; output CM 0.21 V at ff hot} 445 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MCA l=10u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 380 240 0 1 {name=l38 lab=outp}
C {devices/lab_pin.sym} 420 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 240 0 0 {name=l40 lab=vss}
T {cross load: 0.875 of the diode, gain near 20} 445 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MDB l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 380 360 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 420 390 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 360 0 0 {name=l44 lab=vss}
T {diode load: as MDA} 445 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MCB l=10u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 380 480 0 1 {name=l46 lab=outn}
C {devices/lab_pin.sym} 420 510 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l48 lab=vss}
T {cross load: as MCA} 445 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MCL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l50 lab=clear}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l52 lab=vss}
T {output short: clears the last decision while the latch holds it} 845 -130 0 0 0.2 0.2 {}
