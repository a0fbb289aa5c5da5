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
T {0.9 pF: AC ground for CM} 40 520 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 820 360 0 0 {name=l24 lab=INM}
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
T {duty-cycle loop} 1640 -90 0 0 0.3 0.3 {}
T {INM is integrated until the slicer's average meets 2/3 of EN, which holds DRIVE at 50% duty whatever the pair's offset and the corner} 1640 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l52 lab=DRIVE}
C {lab_pin.sym} 1700 30 0 0 {name=l53 lab=SL}
C {lab_pin.sym} 1700 0 0 0 {name=l54 lab=VDD}
T {slicer near mid swing} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 180 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 150 0 0 {name=l55 lab=SL}
C {lab_pin.sym} 1660 180 0 0 {name=l56 lab=DRIVE}
C {lab_pin.sym} 1700 210 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1700 180 0 0 {name=l58 lab=VSS}
T {about 3 k on, small against R4} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 360 0 0 {name=R4 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 330 0 0 {name=l59 lab=SL}
C {lab_pin.sym} 1680 390 0 0 {name=l60 lab=SLA}
T {50 k} 1720 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 540 0 0 {name=R7 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 510 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1680 570 0 0 {name=l90 lab=SLA}
T {100 k: lifts SLA to 2/3 VDD, where the pair has headroom at slow} 1720 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 720 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 690 0 0 {name=l61 lab=SLA}
C {lab_pin.sym} 1680 750 0 0 {name=l62 lab=VSS}
T {52 fF: 1.7 ns average with 33 k, 25 mV ripple} 1720 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=R5 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 1680 930 0 0 {name=l64 lab=REF}
C {sg13g2_pr/rppd.sym} 1680 1080 0 0 {name=R6 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1050 0 0 {name=l65 lab=REF}
C {lab_pin.sym} 1680 1110 0 0 {name=l66 lab=VSS}
T {50 k and 100 k: 2/3 of EN, off with EN} 1720 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l67 lab=OTAM}
C {lab_pin.sym} 2040 0 0 0 {name=l68 lab=REF}
C {lab_pin.sym} 2080 30 0 0 {name=l69 lab=OTAT}
C {lab_pin.sym} 2080 0 0 0 {name=l70 lab=VSS}
T {long: gain near 100, offset under 1% of duty} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 180 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l71 lab=INM}
C {lab_pin.sym} 2040 180 0 0 {name=l72 lab=SLA}
C {lab_pin.sym} 2080 210 0 0 {name=l73 lab=OTAT}
C {lab_pin.sym} 2080 180 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 360 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 330 0 0 {name=l75 lab=OTAT}
C {lab_pin.sym} 2040 360 0 0 {name=l76 lab=NB}
C {lab_pin.sym} 2080 390 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2080 360 0 0 {name=l78 lab=VSS}
T {M1 / 2: 15 uA} 2120 340 0 0 0.2 0.2 {}
T {wide: keeps M13 out of triode at slow} 2120 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 540 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 510 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2040 540 0 0 {name=l80 lab=OTAM}
C {lab_pin.sym} 2080 570 0 0 {name=l81 lab=OTAM}
C {lab_pin.sym} 2080 540 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 720 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 690 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2040 720 0 0 {name=l84 lab=OTAM}
C {lab_pin.sym} 2080 750 0 0 {name=l85 lab=INM}
C {lab_pin.sym} 2080 720 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2060 900 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 870 0 0 {name=l87 lab=INM}
C {lab_pin.sym} 2060 930 0 0 {name=l88 lab=VSS}
T {0.6 pF: integrator, AC ground for M4, 70 degrees with C3} 2100 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1260 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l91 lab=REF}
C {lab_pin.sym} 1680 1290 0 0 {name=l92 lab=VSS}
T {92 fF: holds REF against the pair's kick} 1720 1240 0 0 0.2 0.2 {}
