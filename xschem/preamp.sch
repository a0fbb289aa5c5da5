v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
preamp.sch : self-biased differential preamplifier, PA drive
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=RF_IN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=DRIVE}
T {bias from EN} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CM}
T {20 k: 30 uA at 1.2 V} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 0 {name=l3 lab=CM}
C {lab_pin.sym} 0 210 0 0 {name=l4 lab=NB}
T {5 k: input common mode 0.15 V above NB} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l5 lab=NB}
C {lab_pin.sym} -20 360 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 20 390 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l8 lab=VSS}
T {tail reference} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 0 570 0 0 {name=l10 lab=VSS}
T {0.9 pF: AC ground for INM} 40 520 0 0 0.2 0.2 {}
T {input coupling} 380 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=RF_IN}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=INP}
T {0.9 pF} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 180 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 150 0 0 {name=l13 lab=CM}
C {lab_pin.sym} 420 210 0 0 {name=l14 lab=INP}
T {50 k: 3.5 MHz with C2} 460 160 0 0 0.2 0.2 {}
T {pair and mirror tail} 800 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=NB}
C {lab_pin.sym} 860 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=VSS}
T {3 x M1: 90 uA} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 180 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l19 lab=OUTM}
C {lab_pin.sym} 820 180 0 0 {name=l20 lab=INP}
C {lab_pin.sym} 860 210 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 860 180 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l23 lab=OUTA}
C {lab_pin.sym} 820 360 0 0 {name=l24 lab=CM}
C {lab_pin.sym} 860 390 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 860 360 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 540 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 540 0 0 {name=l28 lab=OUTM}
C {lab_pin.sym} 860 570 0 0 {name=l29 lab=OUTM}
C {lab_pin.sym} 860 540 0 0 {name=l30 lab=VDD}
T {small, so the mirror turns off fast} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 720 0 0 {name=l32 lab=OUTM}
C {lab_pin.sym} 860 750 0 0 {name=l33 lab=OUTA}
C {lab_pin.sym} 860 720 0 0 {name=l34 lab=VDD}
T {output stage} 1220 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l36 lab=OUTA}
C {lab_pin.sym} 1280 30 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 180 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l39 lab=OUTB}
C {lab_pin.sym} 1240 180 0 0 {name=l40 lab=OUTA}
C {lab_pin.sym} 1280 210 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1280 180 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 360 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1240 360 0 0 {name=l44 lab=OUTB}
C {lab_pin.sym} 1280 390 0 0 {name=l45 lab=DRIVE}
C {lab_pin.sym} 1280 360 0 0 {name=l46 lab=VDD}
T {0.3 pF PA gate in 150 ps} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 540 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 0 {name=l47 lab=DRIVE}
C {lab_pin.sym} 1240 540 0 0 {name=l48 lab=OUTB}
C {lab_pin.sym} 1280 570 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1280 540 0 0 {name=l50 lab=VSS}
