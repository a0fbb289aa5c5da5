v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
edge_servo.sch : closing-edge servo against the closed tank current
----------------------------------------------------------------} -300 -520 0 0 0.4 0.4 {}
T {CLIP against VREF_S: the closed switch carries the tank current} -40 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQ3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {20 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=gb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VREF_S}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {common gate: no Miller, sources on the two inputs} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MQ4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=co}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {20 uA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=co}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=CLIP}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {co sits at the inverter trip point at balance, as gb does} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=co}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=cn}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MQ6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=cn}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=co}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=cn}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=cp}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MQ8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=cp}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=cn}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {cp high while the current is positive} 2140 40 0 0 0.2 0.2 {}
T {Gate edge} -40 210 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=GATE}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=gn}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 280 320 0 0 {name=l38 lab=GATE}
C {lab_pin.sym} 320 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 320 0 0 {name=l40 lab=VSS}
T {Armed once the closed switch draws the negative current} -40 530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=GATE}
C {lab_pin.sym} 20 670 0 0 {name=l43 lab=na}
C {lab_pin.sym} 20 640 0 0 {name=l44 lab=VDD}
T {every latch clears while the switch is open} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l45 lab=na}
C {lab_pin.sym} 280 640 0 0 {name=l46 lab=GATE}
C {lab_pin.sym} 320 670 0 0 {name=l47 lab=ma}
C {lab_pin.sym} 320 640 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l49 lab=ma}
C {lab_pin.sym} 580 640 0 0 {name=l50 lab=cn}
C {lab_pin.sym} 620 670 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 640 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 880 640 0 0 {name=l54 lab=na}
C {lab_pin.sym} 920 670 0 0 {name=l55 lab=qa}
C {lab_pin.sym} 920 640 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l57 lab=qa}
C {lab_pin.sym} 1180 640 0 0 {name=l58 lab=na}
C {lab_pin.sym} 1220 670 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 640 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MA6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 640 0 0 {name=l62 lab=qa}
C {lab_pin.sym} 1520 670 0 0 {name=l63 lab=na}
C {lab_pin.sym} 1520 640 0 0 {name=l64 lab=VDD}
T {weak keeper} 1540 680 0 0 0.2 0.2 {}
T {First rising crossing after the closing edge} -40 850 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l66 lab=GATE}
C {lab_pin.sym} 20 990 0 0 {name=l67 lab=nr}
C {lab_pin.sym} 20 960 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l69 lab=nr}
C {lab_pin.sym} 280 960 0 0 {name=l70 lab=qa}
C {lab_pin.sym} 320 990 0 0 {name=l71 lab=mr}
C {lab_pin.sym} 320 960 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l73 lab=mr}
C {lab_pin.sym} 580 960 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 620 990 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l78 lab=nr}
C {lab_pin.sym} 920 990 0 0 {name=l79 lab=qr}
C {lab_pin.sym} 920 960 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l81 lab=qr}
C {lab_pin.sym} 1180 960 0 0 {name=l82 lab=nr}
C {lab_pin.sym} 1220 990 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 960 0 0 {name=MR6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 960 0 0 {name=l86 lab=qr}
C {lab_pin.sym} 1520 990 0 0 {name=l87 lab=nr}
C {lab_pin.sym} 1520 960 0 0 {name=l88 lab=VDD}
T {End of the first positive half wave} -40 1170 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l90 lab=GATE}
C {lab_pin.sym} 20 1310 0 0 {name=l91 lab=nh}
C {lab_pin.sym} 20 1280 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1280 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l93 lab=nh}
C {lab_pin.sym} 280 1280 0 0 {name=l94 lab=qr}
C {lab_pin.sym} 320 1310 0 0 {name=l95 lab=mh}
C {lab_pin.sym} 320 1280 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=MH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l97 lab=mh}
C {lab_pin.sym} 580 1280 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 620 1310 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 1280 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1280 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 880 1280 0 0 {name=l102 lab=nh}
C {lab_pin.sym} 920 1310 0 0 {name=l103 lab=qh}
C {lab_pin.sym} 920 1280 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l105 lab=qh}
C {lab_pin.sym} 1180 1280 0 0 {name=l106 lab=nh}
C {lab_pin.sym} 1220 1310 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 1280 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1280 0 0 {name=MH6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1480 1280 0 0 {name=l110 lab=qh}
C {lab_pin.sym} 1520 1310 0 0 {name=l111 lab=nh}
C {lab_pin.sym} 1520 1280 0 0 {name=l112 lab=VDD}
T {Charge pump: closing edge to crossing against half of the half wave} -40 1490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MU1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l114 lab=IREF}
C {lab_pin.sym} 20 1630 0 0 {name=l115 lab=up1}
C {lab_pin.sym} 20 1600 0 0 {name=l116 lab=VDD}
T {20 uA} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l117 lab=up1}
C {lab_pin.sym} 280 1600 0 0 {name=l118 lab=gn}
C {lab_pin.sym} 320 1630 0 0 {name=l119 lab=up2}
C {lab_pin.sym} 320 1600 0 0 {name=l120 lab=VDD}
T {from the closing edge} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l121 lab=up2}
C {lab_pin.sym} 580 1600 0 0 {name=l122 lab=qr}
C {lab_pin.sym} 620 1630 0 0 {name=l123 lab=VSK}
C {lab_pin.sym} 620 1600 0 0 {name=l124 lab=VDD}
T {to the first rising crossing} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l125 lab=VSK}
C {lab_pin.sym} 880 1600 0 0 {name=l126 lab=qr}
C {lab_pin.sym} 920 1630 0 0 {name=l127 lab=dn2}
C {lab_pin.sym} 920 1600 0 0 {name=l128 lab=VSS}
T {from the crossing} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l129 lab=dn2}
C {lab_pin.sym} 1180 1600 0 0 {name=l130 lab=nh}
C {lab_pin.sym} 1220 1630 0 0 {name=l131 lab=dn1}
C {lab_pin.sym} 1220 1600 0 0 {name=l132 lab=VSS}
T {to the falling crossing} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l133 lab=dn1}
C {lab_pin.sym} 1480 1600 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 1520 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l136 lab=VSS}
T {10 uA, half of MU1} 1540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l138 lab=IREF}
C {lab_pin.sym} 1820 1630 0 0 {name=l139 lab=nb}
C {lab_pin.sym} 1820 1600 0 0 {name=l140 lab=VDD}
T {20 uA} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MB2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l141 lab=nb}
C {lab_pin.sym} 2080 1600 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 2120 1630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 1600 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CSK model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l145 lab=VSK}
C {lab_pin.sym} 2400 1630 0 0 {name=l146 lab=VSS}
T {0.2 pF} 2440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1600 0 0 {name=MZ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 0 {name=l147 lab=VSK}
C {lab_pin.sym} 2680 1600 0 0 {name=l148 lab=PRESET}
C {lab_pin.sym} 2720 1630 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 2720 1600 0 0 {name=l150 lab=VSS}
T {zero while PRESET is high: fastest closing at every release} 2740 1640 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=IREF}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=GATE}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=CLIP}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=VREF_S}
C {opin.sym} -300 -260 0 0 {name=p8 lab=VSK}
