v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
threshold_dac.sch : 8-bit rsil string DAC, 4 + 4 bit selection
----------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 -540 0 0 {name=p4 lab=HI}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=LO}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=D0}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=D1}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=D2}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=D3}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=D4}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=D5}
C {ipin.sym} -200 -380 0 0 {name=p12 lab=D6}
C {ipin.sym} -200 -360 0 0 {name=p13 lab=D7}
C {opin.sym} -200 -340 0 0 {name=p14 lab=TAP}
T {bit and enable inverters} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=D0}
C {lab_pin.sym} 20 -350 0 0 {name=l3 lab=D0B}
C {lab_pin.sym} 20 -380 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=D0B}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -380 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 220 -350 0 0 {name=l11 lab=D1B}
C {lab_pin.sym} 220 -380 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=D1B}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -300 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -380 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 420 -350 0 0 {name=l19 lab=D2B}
C {lab_pin.sym} 420 -380 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l21 lab=D2B}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 420 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -380 0 0 {name=l26 lab=D3}
C {lab_pin.sym} 620 -350 0 0 {name=l27 lab=D3B}
C {lab_pin.sym} 620 -380 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=D3B}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=D3}
C {lab_pin.sym} 620 -270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -380 0 0 {name=l34 lab=D4}
C {lab_pin.sym} 820 -350 0 0 {name=l35 lab=D4B}
C {lab_pin.sym} 820 -380 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l37 lab=D4B}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=D4}
C {lab_pin.sym} 820 -270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -380 0 0 {name=l42 lab=D5}
C {lab_pin.sym} 1020 -350 0 0 {name=l43 lab=D5B}
C {lab_pin.sym} 1020 -380 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l45 lab=D5B}
C {lab_pin.sym} 980 -300 0 0 {name=l46 lab=D5}
C {lab_pin.sym} 1020 -270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -380 0 0 {name=l50 lab=D6}
C {lab_pin.sym} 1220 -350 0 0 {name=l51 lab=D6B}
C {lab_pin.sym} 1220 -380 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l53 lab=D6B}
C {lab_pin.sym} 1180 -300 0 0 {name=l54 lab=D6}
C {lab_pin.sym} 1220 -270 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -380 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -380 0 0 {name=l58 lab=D7}
C {lab_pin.sym} 1420 -350 0 0 {name=l59 lab=D7B}
C {lab_pin.sym} 1420 -380 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MIN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l61 lab=D7B}
C {lab_pin.sym} 1380 -300 0 0 {name=l62 lab=D7}
C {lab_pin.sym} 1420 -270 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 -300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=MIPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 -380 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1620 -350 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 1620 -380 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MINE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 1580 -300 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1620 -270 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l72 lab=VSS}
T {enable switch} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MENN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l73 lab=S0}
C {lab_pin.sym} -20 0 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l75 lab=LO}
C {lab_pin.sym} 20 0 0 0 {name=l76 lab=VSS}
T {about 30 ohm, a fixed offset of 0.2 LSB} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MENP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l77 lab=S0}
C {lab_pin.sym} -20 120 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 20 150 0 0 {name=l79 lab=LO}
C {lab_pin.sym} 20 120 0 0 {name=l80 lab=VDD}
T {lower fine sections, shorted while their bit is low} 0 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=RL0 w=0.5e-6 l=10e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l81 lab=S1}
C {lab_pin.sym} 400 330 0 0 {name=l82 lab=S0}
T {1 r} 440 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 300 0 0 {name=MLN0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 270 0 0 {name=l83 lab=S1}
C {lab_pin.sym} 530 300 0 0 {name=l84 lab=D0B}
C {lab_pin.sym} 570 330 0 0 {name=l85 lab=S0}
C {lab_pin.sym} 570 300 0 0 {name=l86 lab=VSS}
T {R_on of 15 to 50 ohm against r keeps every step above 0.6 LSB, and wider gates slow padded ends} 610 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 420 0 0 {name=MLP0 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 390 0 0 {name=l87 lab=S1}
C {lab_pin.sym} 530 420 0 0 {name=l88 lab=D0}
C {lab_pin.sym} 570 450 0 0 {name=l89 lab=S0}
C {lab_pin.sym} 570 420 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RL1 w=0.5e-6 l=21.335e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l91 lab=S2}
C {lab_pin.sym} 800 330 0 0 {name=l92 lab=S1}
T {2 r} 840 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=MLN1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 270 0 0 {name=l93 lab=S2}
C {lab_pin.sym} 930 300 0 0 {name=l94 lab=D1B}
C {lab_pin.sym} 970 330 0 0 {name=l95 lab=S1}
C {lab_pin.sym} 970 300 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 420 0 0 {name=MLP1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 390 0 0 {name=l97 lab=S2}
C {lab_pin.sym} 930 420 0 0 {name=l98 lab=D1}
C {lab_pin.sym} 970 450 0 0 {name=l99 lab=S1}
C {lab_pin.sym} 970 420 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=RL2 w=0.5e-6 l=44.01e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l101 lab=S3}
C {lab_pin.sym} 1200 330 0 0 {name=l102 lab=S2}
T {4 r} 1240 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 300 0 0 {name=MLN2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 270 0 0 {name=l103 lab=S3}
C {lab_pin.sym} 1330 300 0 0 {name=l104 lab=D2B}
C {lab_pin.sym} 1370 330 0 0 {name=l105 lab=S2}
C {lab_pin.sym} 1370 300 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 420 0 0 {name=MLP2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 390 0 0 {name=l107 lab=S3}
C {lab_pin.sym} 1330 420 0 0 {name=l108 lab=D2}
C {lab_pin.sym} 1370 450 0 0 {name=l109 lab=S2}
C {lab_pin.sym} 1370 420 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/rsil.sym} 1600 300 0 0 {name=RL3 w=0.5e-6 l=89.36e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l111 lab=N0}
C {lab_pin.sym} 1600 330 0 0 {name=l112 lab=S3}
T {8 r} 1640 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=MLN3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 270 0 0 {name=l113 lab=N0}
C {lab_pin.sym} 1730 300 0 0 {name=l114 lab=D3B}
C {lab_pin.sym} 1770 330 0 0 {name=l115 lab=S3}
C {lab_pin.sym} 1770 300 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 420 0 0 {name=MLP3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 390 0 0 {name=l117 lab=N0}
C {lab_pin.sym} 1730 420 0 0 {name=l118 lab=D3}
C {lab_pin.sym} 1770 450 0 0 {name=l119 lab=S3}
C {lab_pin.sym} 1770 420 0 0 {name=l120 lab=VDD}
T {coarse string} 0 560 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 660 0 0 {name=RC0 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l121 lab=N1}
C {lab_pin.sym} 0 690 0 0 {name=l122 lab=N0}
T {16 r} 40 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 150 660 0 0 {name=RC1 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 630 0 0 {name=l123 lab=N2}
C {lab_pin.sym} 150 690 0 0 {name=l124 lab=N1}
C {sg13g2_pr/rsil.sym} 300 660 0 0 {name=RC2 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 630 0 0 {name=l125 lab=N3}
C {lab_pin.sym} 300 690 0 0 {name=l126 lab=N2}
C {sg13g2_pr/rsil.sym} 450 660 0 0 {name=RC3 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 630 0 0 {name=l127 lab=N4}
C {lab_pin.sym} 450 690 0 0 {name=l128 lab=N3}
C {sg13g2_pr/rsil.sym} 600 660 0 0 {name=RC4 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 630 0 0 {name=l129 lab=N5}
C {lab_pin.sym} 600 690 0 0 {name=l130 lab=N4}
C {sg13g2_pr/rsil.sym} 750 660 0 0 {name=RC5 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 630 0 0 {name=l131 lab=N6}
C {lab_pin.sym} 750 690 0 0 {name=l132 lab=N5}
C {sg13g2_pr/rsil.sym} 900 660 0 0 {name=RC6 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 630 0 0 {name=l133 lab=N7}
C {lab_pin.sym} 900 690 0 0 {name=l134 lab=N6}
C {sg13g2_pr/rsil.sym} 1050 660 0 0 {name=RC7 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 630 0 0 {name=l135 lab=N8}
C {lab_pin.sym} 1050 690 0 0 {name=l136 lab=N7}
C {sg13g2_pr/rsil.sym} 1200 660 0 0 {name=RC8 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 630 0 0 {name=l137 lab=N9}
C {lab_pin.sym} 1200 690 0 0 {name=l138 lab=N8}
C {sg13g2_pr/rsil.sym} 1350 660 0 0 {name=RC9 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 630 0 0 {name=l139 lab=N10}
C {lab_pin.sym} 1350 690 0 0 {name=l140 lab=N9}
C {sg13g2_pr/rsil.sym} 1500 660 0 0 {name=RC10 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 630 0 0 {name=l141 lab=N11}
C {lab_pin.sym} 1500 690 0 0 {name=l142 lab=N10}
C {sg13g2_pr/rsil.sym} 1650 660 0 0 {name=RC11 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 630 0 0 {name=l143 lab=N12}
C {lab_pin.sym} 1650 690 0 0 {name=l144 lab=N11}
C {sg13g2_pr/rsil.sym} 1800 660 0 0 {name=RC12 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 630 0 0 {name=l145 lab=N13}
C {lab_pin.sym} 1800 690 0 0 {name=l146 lab=N12}
C {sg13g2_pr/rsil.sym} 1950 660 0 0 {name=RC13 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 630 0 0 {name=l147 lab=N14}
C {lab_pin.sym} 1950 690 0 0 {name=l148 lab=N13}
C {sg13g2_pr/rsil.sym} 2100 660 0 0 {name=RC14 w=0.5e-6 l=180.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 630 0 0 {name=l149 lab=N15}
C {lab_pin.sym} 2100 690 0 0 {name=l150 lab=N14}
C {sg13g2_pr/rsil.sym} 2400 660 0 0 {name=RT w=0.5e-6 l=10e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 630 0 0 {name=l151 lab=U0}
C {lab_pin.sym} 2400 690 0 0 {name=l152 lab=N15}
T {r, so code 255 ends one LSB under HI} 2440 640 0 0 0.25 0.25 {}
T {upper fine sections, shorted while their bit is high} 0 860 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 960 0 0 {name=RU0 w=0.5e-6 l=10e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=l153 lab=U1}
C {lab_pin.sym} 400 990 0 0 {name=l154 lab=U0}
T {1 r} 440 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 960 0 0 {name=MUN0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 930 0 0 {name=l155 lab=U1}
C {lab_pin.sym} 530 960 0 0 {name=l156 lab=D0}
C {lab_pin.sym} 570 990 0 0 {name=l157 lab=U0}
C {lab_pin.sym} 570 960 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1080 0 0 {name=MUP0 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1050 0 0 {name=l159 lab=U1}
C {lab_pin.sym} 530 1080 0 0 {name=l160 lab=D0B}
C {lab_pin.sym} 570 1110 0 0 {name=l161 lab=U0}
C {lab_pin.sym} 570 1080 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/rsil.sym} 800 960 0 0 {name=RU1 w=0.5e-6 l=21.335e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 930 0 0 {name=l163 lab=U2}
C {lab_pin.sym} 800 990 0 0 {name=l164 lab=U1}
T {2 r} 840 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 960 0 0 {name=MUN1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 930 0 0 {name=l165 lab=U2}
C {lab_pin.sym} 930 960 0 0 {name=l166 lab=D1}
C {lab_pin.sym} 970 990 0 0 {name=l167 lab=U1}
C {lab_pin.sym} 970 960 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1080 0 0 {name=MUP1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1050 0 0 {name=l169 lab=U2}
C {lab_pin.sym} 930 1080 0 0 {name=l170 lab=D1B}
C {lab_pin.sym} 970 1110 0 0 {name=l171 lab=U1}
C {lab_pin.sym} 970 1080 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/rsil.sym} 1200 960 0 0 {name=RU2 w=0.5e-6 l=44.01e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l173 lab=U3}
C {lab_pin.sym} 1200 990 0 0 {name=l174 lab=U2}
T {4 r} 1240 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 960 0 0 {name=MUN2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 930 0 0 {name=l175 lab=U3}
C {lab_pin.sym} 1330 960 0 0 {name=l176 lab=D2}
C {lab_pin.sym} 1370 990 0 0 {name=l177 lab=U2}
C {lab_pin.sym} 1370 960 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1080 0 0 {name=MUP2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1050 0 0 {name=l179 lab=U3}
C {lab_pin.sym} 1330 1080 0 0 {name=l180 lab=D2B}
C {lab_pin.sym} 1370 1110 0 0 {name=l181 lab=U2}
C {lab_pin.sym} 1370 1080 0 0 {name=l182 lab=VDD}
C {sg13g2_pr/rsil.sym} 1600 960 0 0 {name=RU3 w=0.5e-6 l=89.36e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 930 0 0 {name=l183 lab=HI}
C {lab_pin.sym} 1600 990 0 0 {name=l184 lab=U3}
T {8 r} 1640 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 960 0 0 {name=MUN3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 930 0 0 {name=l185 lab=HI}
C {lab_pin.sym} 1730 960 0 0 {name=l186 lab=D3}
C {lab_pin.sym} 1770 990 0 0 {name=l187 lab=U3}
C {lab_pin.sym} 1770 960 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1080 0 0 {name=MUP3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1050 0 0 {name=l189 lab=HI}
C {lab_pin.sym} 1730 1080 0 0 {name=l190 lab=D3B}
C {lab_pin.sym} 1770 1110 0 0 {name=l191 lab=U3}
C {lab_pin.sym} 1770 1080 0 0 {name=l192 lab=VDD}
T {coarse tap tree} 0 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MTN1_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l193 lab=A1_0}
C {lab_pin.sym} -20 1340 0 0 {name=l194 lab=D4B}
C {lab_pin.sym} 20 1370 0 0 {name=l195 lab=N0}
C {lab_pin.sym} 20 1340 0 0 {name=l196 lab=VSS}
T {no DC current} 60 1320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MTP1_0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l197 lab=A1_0}
C {lab_pin.sym} -20 1460 0 0 {name=l198 lab=D4}
C {lab_pin.sym} 20 1490 0 0 {name=l199 lab=N0}
C {lab_pin.sym} 20 1460 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1340 0 0 {name=MTN1_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1310 0 0 {name=l201 lab=A1_0}
C {lab_pin.sym} 220 1340 0 0 {name=l202 lab=D4}
C {lab_pin.sym} 260 1370 0 0 {name=l203 lab=N1}
C {lab_pin.sym} 260 1340 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1460 0 0 {name=MTP1_0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1430 0 0 {name=l205 lab=A1_0}
C {lab_pin.sym} 220 1460 0 0 {name=l206 lab=D4B}
C {lab_pin.sym} 260 1490 0 0 {name=l207 lab=N1}
C {lab_pin.sym} 260 1460 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1340 0 0 {name=MTN1_1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1310 0 0 {name=l209 lab=A1_1}
C {lab_pin.sym} 480 1340 0 0 {name=l210 lab=D4B}
C {lab_pin.sym} 520 1370 0 0 {name=l211 lab=N2}
C {lab_pin.sym} 520 1340 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1460 0 0 {name=MTP1_1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1430 0 0 {name=l213 lab=A1_1}
C {lab_pin.sym} 480 1460 0 0 {name=l214 lab=D4}
C {lab_pin.sym} 520 1490 0 0 {name=l215 lab=N2}
C {lab_pin.sym} 520 1460 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1340 0 0 {name=MTN1_1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1310 0 0 {name=l217 lab=A1_1}
C {lab_pin.sym} 720 1340 0 0 {name=l218 lab=D4}
C {lab_pin.sym} 760 1370 0 0 {name=l219 lab=N3}
C {lab_pin.sym} 760 1340 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1460 0 0 {name=MTP1_1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1430 0 0 {name=l221 lab=A1_1}
C {lab_pin.sym} 720 1460 0 0 {name=l222 lab=D4B}
C {lab_pin.sym} 760 1490 0 0 {name=l223 lab=N3}
C {lab_pin.sym} 760 1460 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1340 0 0 {name=MTN1_2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1310 0 0 {name=l225 lab=A1_2}
C {lab_pin.sym} 980 1340 0 0 {name=l226 lab=D4B}
C {lab_pin.sym} 1020 1370 0 0 {name=l227 lab=N4}
C {lab_pin.sym} 1020 1340 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1460 0 0 {name=MTP1_2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 0 {name=l229 lab=A1_2}
C {lab_pin.sym} 980 1460 0 0 {name=l230 lab=D4}
C {lab_pin.sym} 1020 1490 0 0 {name=l231 lab=N4}
C {lab_pin.sym} 1020 1460 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1340 0 0 {name=MTN1_2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1310 0 0 {name=l233 lab=A1_2}
C {lab_pin.sym} 1220 1340 0 0 {name=l234 lab=D4}
C {lab_pin.sym} 1260 1370 0 0 {name=l235 lab=N5}
C {lab_pin.sym} 1260 1340 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1460 0 0 {name=MTP1_2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1430 0 0 {name=l237 lab=A1_2}
C {lab_pin.sym} 1220 1460 0 0 {name=l238 lab=D4B}
C {lab_pin.sym} 1260 1490 0 0 {name=l239 lab=N5}
C {lab_pin.sym} 1260 1460 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1340 0 0 {name=MTN1_3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1310 0 0 {name=l241 lab=A1_3}
C {lab_pin.sym} 1480 1340 0 0 {name=l242 lab=D4B}
C {lab_pin.sym} 1520 1370 0 0 {name=l243 lab=N6}
C {lab_pin.sym} 1520 1340 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1460 0 0 {name=MTP1_3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 0 {name=l245 lab=A1_3}
C {lab_pin.sym} 1480 1460 0 0 {name=l246 lab=D4}
C {lab_pin.sym} 1520 1490 0 0 {name=l247 lab=N6}
C {lab_pin.sym} 1520 1460 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1340 0 0 {name=MTN1_3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1310 0 0 {name=l249 lab=A1_3}
C {lab_pin.sym} 1720 1340 0 0 {name=l250 lab=D4}
C {lab_pin.sym} 1760 1370 0 0 {name=l251 lab=N7}
C {lab_pin.sym} 1760 1340 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1460 0 0 {name=MTP1_3_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1430 0 0 {name=l253 lab=A1_3}
C {lab_pin.sym} 1720 1460 0 0 {name=l254 lab=D4B}
C {lab_pin.sym} 1760 1490 0 0 {name=l255 lab=N7}
C {lab_pin.sym} 1760 1460 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1340 0 0 {name=MTN1_4_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1310 0 0 {name=l257 lab=A1_4}
C {lab_pin.sym} 1980 1340 0 0 {name=l258 lab=D4B}
C {lab_pin.sym} 2020 1370 0 0 {name=l259 lab=N8}
C {lab_pin.sym} 2020 1340 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1460 0 0 {name=MTP1_4_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 0 {name=l261 lab=A1_4}
C {lab_pin.sym} 1980 1460 0 0 {name=l262 lab=D4}
C {lab_pin.sym} 2020 1490 0 0 {name=l263 lab=N8}
C {lab_pin.sym} 2020 1460 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1340 0 0 {name=MTN1_4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1310 0 0 {name=l265 lab=A1_4}
C {lab_pin.sym} 2220 1340 0 0 {name=l266 lab=D4}
C {lab_pin.sym} 2260 1370 0 0 {name=l267 lab=N9}
C {lab_pin.sym} 2260 1340 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1460 0 0 {name=MTP1_4_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1430 0 0 {name=l269 lab=A1_4}
C {lab_pin.sym} 2220 1460 0 0 {name=l270 lab=D4B}
C {lab_pin.sym} 2260 1490 0 0 {name=l271 lab=N9}
C {lab_pin.sym} 2260 1460 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1340 0 0 {name=MTN1_5_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1310 0 0 {name=l273 lab=A1_5}
C {lab_pin.sym} 2480 1340 0 0 {name=l274 lab=D4B}
C {lab_pin.sym} 2520 1370 0 0 {name=l275 lab=N10}
C {lab_pin.sym} 2520 1340 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1460 0 0 {name=MTP1_5_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1430 0 0 {name=l277 lab=A1_5}
C {lab_pin.sym} 2480 1460 0 0 {name=l278 lab=D4}
C {lab_pin.sym} 2520 1490 0 0 {name=l279 lab=N10}
C {lab_pin.sym} 2520 1460 0 0 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1340 0 0 {name=MTN1_5_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1310 0 0 {name=l281 lab=A1_5}
C {lab_pin.sym} 2720 1340 0 0 {name=l282 lab=D4}
C {lab_pin.sym} 2760 1370 0 0 {name=l283 lab=N11}
C {lab_pin.sym} 2760 1340 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1460 0 0 {name=MTP1_5_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 1430 0 0 {name=l285 lab=A1_5}
C {lab_pin.sym} 2720 1460 0 0 {name=l286 lab=D4B}
C {lab_pin.sym} 2760 1490 0 0 {name=l287 lab=N11}
C {lab_pin.sym} 2760 1460 0 0 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1340 0 0 {name=MTN1_6_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1310 0 0 {name=l289 lab=A1_6}
C {lab_pin.sym} 2980 1340 0 0 {name=l290 lab=D4B}
C {lab_pin.sym} 3020 1370 0 0 {name=l291 lab=N12}
C {lab_pin.sym} 3020 1340 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1460 0 0 {name=MTP1_6_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1430 0 0 {name=l293 lab=A1_6}
C {lab_pin.sym} 2980 1460 0 0 {name=l294 lab=D4}
C {lab_pin.sym} 3020 1490 0 0 {name=l295 lab=N12}
C {lab_pin.sym} 3020 1460 0 0 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1340 0 0 {name=MTN1_6_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 1310 0 0 {name=l297 lab=A1_6}
C {lab_pin.sym} 3220 1340 0 0 {name=l298 lab=D4}
C {lab_pin.sym} 3260 1370 0 0 {name=l299 lab=N13}
C {lab_pin.sym} 3260 1340 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1460 0 0 {name=MTP1_6_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 1430 0 0 {name=l301 lab=A1_6}
C {lab_pin.sym} 3220 1460 0 0 {name=l302 lab=D4B}
C {lab_pin.sym} 3260 1490 0 0 {name=l303 lab=N13}
C {lab_pin.sym} 3260 1460 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1340 0 0 {name=MTN1_7_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1310 0 0 {name=l305 lab=A1_7}
C {lab_pin.sym} 3480 1340 0 0 {name=l306 lab=D4B}
C {lab_pin.sym} 3520 1370 0 0 {name=l307 lab=N14}
C {lab_pin.sym} 3520 1340 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1460 0 0 {name=MTP1_7_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1430 0 0 {name=l309 lab=A1_7}
C {lab_pin.sym} 3480 1460 0 0 {name=l310 lab=D4}
C {lab_pin.sym} 3520 1490 0 0 {name=l311 lab=N14}
C {lab_pin.sym} 3520 1460 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 1340 0 0 {name=MTN1_7_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 1310 0 0 {name=l313 lab=A1_7}
C {lab_pin.sym} 3720 1340 0 0 {name=l314 lab=D4}
C {lab_pin.sym} 3760 1370 0 0 {name=l315 lab=N15}
C {lab_pin.sym} 3760 1340 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1460 0 0 {name=MTP1_7_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 1430 0 0 {name=l317 lab=A1_7}
C {lab_pin.sym} 3720 1460 0 0 {name=l318 lab=D4B}
C {lab_pin.sym} 3760 1490 0 0 {name=l319 lab=N15}
C {lab_pin.sym} 3760 1460 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MTN2_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l321 lab=A2_0}
C {lab_pin.sym} -20 1640 0 0 {name=l322 lab=D5B}
C {lab_pin.sym} 20 1670 0 0 {name=l323 lab=A1_0}
C {lab_pin.sym} 20 1640 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MTP2_0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l325 lab=A2_0}
C {lab_pin.sym} -20 1760 0 0 {name=l326 lab=D5}
C {lab_pin.sym} 20 1790 0 0 {name=l327 lab=A1_0}
C {lab_pin.sym} 20 1760 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1640 0 0 {name=MTN2_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1610 0 0 {name=l329 lab=A2_0}
C {lab_pin.sym} 220 1640 0 0 {name=l330 lab=D5}
C {lab_pin.sym} 260 1670 0 0 {name=l331 lab=A1_1}
C {lab_pin.sym} 260 1640 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1760 0 0 {name=MTP2_0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1730 0 0 {name=l333 lab=A2_0}
C {lab_pin.sym} 220 1760 0 0 {name=l334 lab=D5B}
C {lab_pin.sym} 260 1790 0 0 {name=l335 lab=A1_1}
C {lab_pin.sym} 260 1760 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1640 0 0 {name=MTN2_1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1610 0 0 {name=l337 lab=A2_1}
C {lab_pin.sym} 480 1640 0 0 {name=l338 lab=D5B}
C {lab_pin.sym} 520 1670 0 0 {name=l339 lab=A1_2}
C {lab_pin.sym} 520 1640 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1760 0 0 {name=MTP2_1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l341 lab=A2_1}
C {lab_pin.sym} 480 1760 0 0 {name=l342 lab=D5}
C {lab_pin.sym} 520 1790 0 0 {name=l343 lab=A1_2}
C {lab_pin.sym} 520 1760 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1640 0 0 {name=MTN2_1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1610 0 0 {name=l345 lab=A2_1}
C {lab_pin.sym} 720 1640 0 0 {name=l346 lab=D5}
C {lab_pin.sym} 760 1670 0 0 {name=l347 lab=A1_3}
C {lab_pin.sym} 760 1640 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1760 0 0 {name=MTP2_1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1730 0 0 {name=l349 lab=A2_1}
C {lab_pin.sym} 720 1760 0 0 {name=l350 lab=D5B}
C {lab_pin.sym} 760 1790 0 0 {name=l351 lab=A1_3}
C {lab_pin.sym} 760 1760 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1640 0 0 {name=MTN2_2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 0 {name=l353 lab=A2_2}
C {lab_pin.sym} 980 1640 0 0 {name=l354 lab=D5B}
C {lab_pin.sym} 1020 1670 0 0 {name=l355 lab=A1_4}
C {lab_pin.sym} 1020 1640 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1760 0 0 {name=MTP2_2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l357 lab=A2_2}
C {lab_pin.sym} 980 1760 0 0 {name=l358 lab=D5}
C {lab_pin.sym} 1020 1790 0 0 {name=l359 lab=A1_4}
C {lab_pin.sym} 1020 1760 0 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1640 0 0 {name=MTN2_2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1610 0 0 {name=l361 lab=A2_2}
C {lab_pin.sym} 1220 1640 0 0 {name=l362 lab=D5}
C {lab_pin.sym} 1260 1670 0 0 {name=l363 lab=A1_5}
C {lab_pin.sym} 1260 1640 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1760 0 0 {name=MTP2_2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 0 {name=l365 lab=A2_2}
C {lab_pin.sym} 1220 1760 0 0 {name=l366 lab=D5B}
C {lab_pin.sym} 1260 1790 0 0 {name=l367 lab=A1_5}
C {lab_pin.sym} 1260 1760 0 0 {name=l368 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1640 0 0 {name=MTN2_3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1610 0 0 {name=l369 lab=A2_3}
C {lab_pin.sym} 1480 1640 0 0 {name=l370 lab=D5B}
C {lab_pin.sym} 1520 1670 0 0 {name=l371 lab=A1_6}
C {lab_pin.sym} 1520 1640 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1760 0 0 {name=MTP2_3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l373 lab=A2_3}
C {lab_pin.sym} 1480 1760 0 0 {name=l374 lab=D5}
C {lab_pin.sym} 1520 1790 0 0 {name=l375 lab=A1_6}
C {lab_pin.sym} 1520 1760 0 0 {name=l376 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1640 0 0 {name=MTN2_3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1610 0 0 {name=l377 lab=A2_3}
C {lab_pin.sym} 1720 1640 0 0 {name=l378 lab=D5}
C {lab_pin.sym} 1760 1670 0 0 {name=l379 lab=A1_7}
C {lab_pin.sym} 1760 1640 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1760 0 0 {name=MTP2_3_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1730 0 0 {name=l381 lab=A2_3}
C {lab_pin.sym} 1720 1760 0 0 {name=l382 lab=D5B}
C {lab_pin.sym} 1760 1790 0 0 {name=l383 lab=A1_7}
C {lab_pin.sym} 1760 1760 0 0 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MTN3_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l385 lab=A3_0}
C {lab_pin.sym} -20 1940 0 0 {name=l386 lab=D6B}
C {lab_pin.sym} 20 1970 0 0 {name=l387 lab=A2_0}
C {lab_pin.sym} 20 1940 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MTP3_0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l389 lab=A3_0}
C {lab_pin.sym} -20 2060 0 0 {name=l390 lab=D6}
C {lab_pin.sym} 20 2090 0 0 {name=l391 lab=A2_0}
C {lab_pin.sym} 20 2060 0 0 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1940 0 0 {name=MTN3_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1910 0 0 {name=l393 lab=A3_0}
C {lab_pin.sym} 220 1940 0 0 {name=l394 lab=D6}
C {lab_pin.sym} 260 1970 0 0 {name=l395 lab=A2_1}
C {lab_pin.sym} 260 1940 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2060 0 0 {name=MTP3_0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2030 0 0 {name=l397 lab=A3_0}
C {lab_pin.sym} 220 2060 0 0 {name=l398 lab=D6B}
C {lab_pin.sym} 260 2090 0 0 {name=l399 lab=A2_1}
C {lab_pin.sym} 260 2060 0 0 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1940 0 0 {name=MTN3_1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1910 0 0 {name=l401 lab=A3_1}
C {lab_pin.sym} 480 1940 0 0 {name=l402 lab=D6B}
C {lab_pin.sym} 520 1970 0 0 {name=l403 lab=A2_2}
C {lab_pin.sym} 520 1940 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2060 0 0 {name=MTP3_1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 0 {name=l405 lab=A3_1}
C {lab_pin.sym} 480 2060 0 0 {name=l406 lab=D6}
C {lab_pin.sym} 520 2090 0 0 {name=l407 lab=A2_2}
C {lab_pin.sym} 520 2060 0 0 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1940 0 0 {name=MTN3_1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1910 0 0 {name=l409 lab=A3_1}
C {lab_pin.sym} 720 1940 0 0 {name=l410 lab=D6}
C {lab_pin.sym} 760 1970 0 0 {name=l411 lab=A2_3}
C {lab_pin.sym} 760 1940 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2060 0 0 {name=MTP3_1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2030 0 0 {name=l413 lab=A3_1}
C {lab_pin.sym} 720 2060 0 0 {name=l414 lab=D6B}
C {lab_pin.sym} 760 2090 0 0 {name=l415 lab=A2_3}
C {lab_pin.sym} 760 2060 0 0 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MTN4_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l417 lab=TAP}
C {lab_pin.sym} -20 2240 0 0 {name=l418 lab=D7B}
C {lab_pin.sym} 20 2270 0 0 {name=l419 lab=A3_0}
C {lab_pin.sym} 20 2240 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2360 0 0 {name=MTP4_0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l421 lab=TAP}
C {lab_pin.sym} -20 2360 0 0 {name=l422 lab=D7}
C {lab_pin.sym} 20 2390 0 0 {name=l423 lab=A3_0}
C {lab_pin.sym} 20 2360 0 0 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2240 0 0 {name=MTN4_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2210 0 0 {name=l425 lab=TAP}
C {lab_pin.sym} 220 2240 0 0 {name=l426 lab=D7}
C {lab_pin.sym} 260 2270 0 0 {name=l427 lab=A3_1}
C {lab_pin.sym} 260 2240 0 0 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2360 0 0 {name=MTP4_0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2330 0 0 {name=l429 lab=TAP}
C {lab_pin.sym} 220 2360 0 0 {name=l430 lab=D7B}
C {lab_pin.sym} 260 2390 0 0 {name=l431 lab=A3_1}
C {lab_pin.sym} 260 2360 0 0 {name=l432 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2600 2600 0 0 {name=CT model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2570 0 0 {name=l433 lab=TAP}
C {lab_pin.sym} 2600 2630 0 0 {name=l434 lab=VSS}
T {0.1 pF, because its charge kicks the string ends at a full-scale step} 2640 2580 0 0 0.25 0.25 {}
