v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
clipper.sch : diode-stack clipper with OOK switch
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=SW}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=CLIP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ANT}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VREF_H}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VREF_L}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VREF_S}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=REP_H}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=REP_L}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=SUB}
T {upper stack} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=CLIP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLIP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=MIDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=MIDH}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=MIDH}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=VREF_H}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=SUB}
T {lower stack} 380 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M3 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l9 lab=VREF_L}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=VREF_L}
C {lab_pin.sym} 440 30 0 0 {name=l11 lab=MIDL}
C {lab_pin.sym} 440 0 0 0 {name=l12 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 180 0 0 {name=M4 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l13 lab=MIDL}
C {lab_pin.sym} 400 180 0 0 {name=l14 lab=MIDL}
C {lab_pin.sym} 440 210 0 0 {name=l15 lab=CLIP}
C {lab_pin.sym} 440 180 0 0 {name=l16 lab=SUB}
T {replicas, 1/100 of a stack device} 800 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l17 lab=REP_H}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=REP_H}
C {lab_pin.sym} 860 30 0 0 {name=l19 lab=VREF_H}
C {lab_pin.sym} 860 0 0 0 {name=l20 lab=SUB}
T {copies M2} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 180 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l21 lab=VREF_L}
C {lab_pin.sym} 820 180 0 0 {name=l22 lab=VREF_L}
C {lab_pin.sym} 860 210 0 0 {name=l23 lab=REP_L}
C {lab_pin.sym} 860 180 0 0 {name=l24 lab=SUB}
T {copies M3} 900 160 0 0 0.2 0.2 {}
T {OOK switch} 1220 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M7 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l25 lab=CLIP}
C {lab_pin.sym} 1240 0 0 0 {name=l26 lab=CAS}
C {lab_pin.sym} 1280 30 0 0 {name=l27 lab=SWM}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=SUB}
T {cascode, holds |VDS| of M8; its gate sits near 0.9 V, so |VGD| stays
within 1.65 V while CLIP rings below VSS with the switch open, and it is
wider than M8 for that lower gate} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 180 0 0 {name=M8 l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l29 lab=SWM}
C {lab_pin.sym} 1240 180 0 0 {name=l30 lab=GATE}
C {lab_pin.sym} 1280 210 0 0 {name=l31 lab=VREF_S}
C {lab_pin.sym} 1280 180 0 0 {name=l32 lab=SUB}
T {slew-limited gate driver} 1640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l34 lab=SW}
C {lab_pin.sym} 1700 30 0 0 {name=l35 lab=SWB}
C {lab_pin.sym} 1700 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 180 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 150 0 0 {name=l37 lab=SWB}
C {lab_pin.sym} 1660 180 0 0 {name=l38 lab=SW}
C {lab_pin.sym} 1700 210 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1700 180 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 360 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 360 0 0 {name=l42 lab=SWB}
C {lab_pin.sym} 1700 390 0 0 {name=l43 lab=GATE}
C {lab_pin.sym} 1700 360 0 0 {name=l44 lab=VDD}
T {closing, 10-90 % gate slew near 190 ps} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 540 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1660 540 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1700 570 0 0 {name=l47 lab=GATE}
C {lab_pin.sym} 1700 540 0 0 {name=l48 lab=VDD}
T {EN low closes the switch} 1740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=M13 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l49 lab=GATE}
C {lab_pin.sym} 1660 720 0 0 {name=l50 lab=SWB}
C {lab_pin.sym} 1700 750 0 0 {name=l51 lab=NX}
C {lab_pin.sym} 1700 720 0 0 {name=l52 lab=VSS}
T {opening, 10-90 % gate slew near 190 ps} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l53 lab=NX}
C {lab_pin.sym} 1660 900 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1700 930 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1700 900 0 0 {name=l56 lab=VSS}
T {high-pass coupling} 2060 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l57 lab=CLIP}
C {lab_pin.sym} 2100 30 0 0 {name=l58 lab=ANT}
T {C_hp} 2140 -20 0 0 0.2 0.2 {}
T {ANT shunt} 2480 -90 0 0 0.3 0.3 {}
T {SW closes it about when GATE crosses, and GATE opens it about 290 ps after its own
fall, so it takes up both switch steps and is off before the first pulse.} 2480 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M15 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l59 lab=ANT}
C {lab_pin.sym} 2500 0 0 0 {name=l60 lab=SHUNT}
C {lab_pin.sym} 2540 30 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2540 0 0 0 {name=l62 lab=VSS}
T {5 ohm, ANT swings only 20 mV} 2580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 180 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2500 180 0 0 {name=l64 lab=GATE}
C {lab_pin.sym} 2540 210 0 0 {name=l65 lab=SHUNTP}
C {lab_pin.sym} 2540 180 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 330 0 0 {name=l67 lab=SHUNTB}
C {lab_pin.sym} 2500 360 0 0 {name=l68 lab=GATE}
C {lab_pin.sym} 2540 390 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2540 360 0 0 {name=l70 lab=VSS}
T {NOR of GATE and SW, weak pull-up delays the opening} 2580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 540 0 0 {name=M18 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 510 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2500 540 0 0 {name=l72 lab=SHUNTB}
C {lab_pin.sym} 2540 570 0 0 {name=l73 lab=SHUNT}
C {lab_pin.sym} 2540 540 0 0 {name=l74 lab=VDD}
T {0.2 pF of shunt gate in 40 ps} 2580 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 720 0 0 {name=M19 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 690 0 0 {name=l75 lab=SHUNT}
C {lab_pin.sym} 2500 720 0 0 {name=l76 lab=SHUNTB}
C {lab_pin.sym} 2540 750 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2540 720 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 180 0 0 {name=M20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 150 0 0 {name=l79 lab=SHUNTP}
C {lab_pin.sym} 2920 180 0 0 {name=l80 lab=SW}
C {lab_pin.sym} 2960 210 0 0 {name=l81 lab=SHUNTB}
C {lab_pin.sym} 2960 180 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 360 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 330 0 0 {name=l83 lab=SHUNTB}
C {lab_pin.sym} 2920 360 0 0 {name=l84 lab=SW}
C {lab_pin.sym} 2960 390 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2960 360 0 0 {name=l86 lab=VSS}
T {small, so the shunt lands with the switch} 3000 340 0 0 0.2 0.2 {}
T {cascode gate bias} 1220 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1260 1100 0 0 {name=R1 w=0.5e-6 l=12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1260 1130 0 0 {name=l88 lab=CAS}
T {about 15 uA, so CAS settles within about 40 ns of EN and moves
by only about 0.45 of VDD} 1300 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=M22 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=l89 lab=CAS}
C {lab_pin.sym} 1240 1280 0 0 {name=l90 lab=CAS}
C {lab_pin.sym} 1280 1310 0 0 {name=l91 lab=CASM}
C {lab_pin.sym} 1280 1280 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1460 0 0 {name=M23 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 0 {name=l93 lab=CASM}
C {lab_pin.sym} 1240 1460 0 0 {name=l94 lab=CASM}
C {lab_pin.sym} 1280 1490 0 0 {name=l95 lab=CASE}
C {lab_pin.sym} 1280 1460 0 0 {name=l96 lab=VSS}
T {0.82 to 0.97 V over the corners and supplies} 1320 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1640 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1610 0 0 {name=l97 lab=CASE}
C {lab_pin.sym} 1240 1640 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 1280 1670 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1280 1640 0 0 {name=l100 lab=VSS}
T {EN low: no current, and R1 lifts CAS to VDD while the switch holds CLIP} 1320 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1820 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l101 lab=CAS}
C {lab_pin.sym} 1260 1850 0 0 {name=l102 lab=VSS}
T {1 pF against the gate-drain charge of M7} 1300 1800 0 0 0.2 0.2 {}
