v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_line.sch : bit clock delay line, coarse and fine sections} -300 -520 0 0 0.4 0.4 {}
T {Reference bias} -40 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IREF diode, 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=bn}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {Clock input} -40 530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MCP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l24 lab=BIT_CLK}
C {lab_pin.sym} 20 670 0 0 {name=l25 lab=ck1}
C {lab_pin.sym} 20 640 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l27 lab=ck1}
C {lab_pin.sym} 280 640 0 0 {name=l28 lab=BIT_CLK}
C {lab_pin.sym} 320 670 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 320 640 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 580 640 0 0 {name=l32 lab=ck1}
C {lab_pin.sym} 620 670 0 0 {name=l33 lab=ck2}
C {lab_pin.sym} 620 640 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l35 lab=ck2}
C {lab_pin.sym} 880 640 0 0 {name=l36 lab=ck1}
C {lab_pin.sym} 920 670 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 920 640 0 0 {name=l38 lab=VSS}
T {Coarse step} -40 850 0 0 0.35 0.35 {}
T {The ramp ends where MSE turns off, so it shortens at slow and stretches at fast. That offsets the sense and output inverters, which follow the gates.} 1800 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=lc0 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=lc1 lab=ck2}
C {lab_pin.sym} 20 990 0 0 {name=lc2 lab=st1}
C {lab_pin.sym} 20 960 0 0 {name=lc3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MSN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=lc4 lab=st1}
C {lab_pin.sym} 280 960 0 0 {name=lc5 lab=ck2}
C {lab_pin.sym} 320 990 0 0 {name=lc6 lab=sn1}
C {lab_pin.sym} 320 960 0 0 {name=lc7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MSN1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=lc8 lab=sn1}
C {lab_pin.sym} 580 960 0 0 {name=lc9 lab=bn}
C {lab_pin.sym} 620 990 0 0 {name=lc10 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=lc11 lab=VSS}
T {40 uA ramp, four copies of MNB} 640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 960 0 0 {name=CST model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=lc12 lab=st1}
C {lab_pin.sym} 900 990 0 0 {name=lc13 lab=VSS}
T {9.4 fF: step of T/2 at typical} 940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MSE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=lc14 lab=s1}
C {lab_pin.sym} 1180 960 0 0 {name=lc15 lab=st1}
C {lab_pin.sym} 1220 990 0 0 {name=lc16 lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=lc17 lab=VSS}
T {trips at its own VGS for 40 uA} 1240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 960 0 0 {name=MLD l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=lc18 lab=VDD}
C {lab_pin.sym} 1480 960 0 0 {name=lc19 lab=IREF}
C {lab_pin.sym} 1520 990 0 0 {name=lc20 lab=s1}
C {lab_pin.sym} 1520 960 0 0 {name=lc21 lab=VDD}
T {40 uA load, four copies of MPB} 1540 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=lc22 lab=VDD}
C {lab_pin.sym} 1780 960 0 0 {name=lc23 lab=s2}
C {lab_pin.sym} 1820 990 0 0 {name=lc24 lab=s1}
C {lab_pin.sym} 1820 960 0 0 {name=lc25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=lc26 lab=st1}
C {lab_pin.sym} 2080 960 0 0 {name=lc27 lab=s1}
C {lab_pin.sym} 2120 990 0 0 {name=lc28 lab=kn}
C {lab_pin.sym} 2120 960 0 0 {name=lc29 lab=VSS}
T {kick, makes the trip regenerative} 2140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MKS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=lc30 lab=kn}
C {lab_pin.sym} 2380 960 0 0 {name=lc31 lab=ck2}
C {lab_pin.sym} 2420 990 0 0 {name=lc32 lab=VSS}
C {lab_pin.sym} 2420 960 0 0 {name=lc33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 960 0 0 {name=M2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 0 {name=lc34 lab=VDD}
C {lab_pin.sym} 2680 960 0 0 {name=lc35 lab=s1}
C {lab_pin.sym} 2720 990 0 0 {name=lc36 lab=s2}
C {lab_pin.sym} 2720 960 0 0 {name=lc37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 960 0 0 {name=M2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=lc38 lab=s2}
C {lab_pin.sym} 2980 960 0 0 {name=lc39 lab=s1}
C {lab_pin.sym} 3020 990 0 0 {name=lc40 lab=VSS}
C {lab_pin.sym} 3020 960 0 0 {name=lc41 lab=VSS}
T {Coarse select} -40 1170 0 0 0.35 0.35 {}
T {Both inputs come one inversion early (ck1, s2), so that the fourth fine stage keeps CKD in phase with BIT_CLK} 1800 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l62 lab=COARSE}
C {lab_pin.sym} 20 1310 0 0 {name=l63 lab=cob}
C {lab_pin.sym} 20 1280 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1280 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l65 lab=cob}
C {lab_pin.sym} 280 1280 0 0 {name=l66 lab=COARSE}
C {lab_pin.sym} 320 1310 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 320 1280 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l69 lab=ck1}
C {lab_pin.sym} 580 1280 0 0 {name=l70 lab=cob}
C {lab_pin.sym} 620 1310 0 0 {name=l71 lab=mx}
C {lab_pin.sym} 620 1280 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1280 0 0 {name=MT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l73 lab=mx}
C {lab_pin.sym} 880 1280 0 0 {name=l74 lab=COARSE}
C {lab_pin.sym} 920 1310 0 0 {name=l75 lab=ck1}
C {lab_pin.sym} 920 1280 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 1180 1280 0 0 {name=l78 lab=COARSE}
C {lab_pin.sym} 1220 1310 0 0 {name=l79 lab=mx}
C {lab_pin.sym} 1220 1280 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1280 0 0 {name=MT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l81 lab=mx}
C {lab_pin.sym} 1480 1280 0 0 {name=l82 lab=cob}
C {lab_pin.sym} 1520 1310 0 0 {name=l83 lab=s2}
C {lab_pin.sym} 1520 1280 0 0 {name=l84 lab=VDD}
T {Fine control current} -40 1490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MFC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l85 lab=fp}
C {lab_pin.sym} -20 1600 0 0 {name=l86 lab=VCTL}
C {lab_pin.sym} 20 1630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l88 lab=VSS}
T {long L widens the VCTL range} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MF0 l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l89 lab=fp}
C {lab_pin.sym} 280 1600 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 320 1630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 320 1600 0 0 {name=l92 lab=VSS}
T {16 uA floor keeps the line toggling at any VCTL} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MFP l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l94 lab=fp}
C {lab_pin.sym} 620 1630 0 0 {name=l95 lab=fp}
C {lab_pin.sym} 620 1600 0 0 {name=l96 lab=VDD}
T {12 um keeps fp high enough at slow and 1.08 V that MFC stays out of triode near the top of the range} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MFM l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 880 1600 0 0 {name=l98 lab=fp}
C {lab_pin.sym} 920 1630 0 0 {name=l99 lab=fn}
C {lab_pin.sym} 920 1600 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MFN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l101 lab=fn}
C {lab_pin.sym} 1180 1600 0 0 {name=l102 lab=fn}
C {lab_pin.sym} 1220 1630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l104 lab=VSS}
T {Fine section} -40 1810 0 0 0.35 0.35 {}
T {Four stages: every CKD edge passes two starved rises and two starved falls, and a smaller capacitor than three stages would need still finishes its swing within half a bit clock at the low VCTL end} 1800 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MAP1 l=0.5u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l106 lab=fp}
C {lab_pin.sym} 20 1950 0 0 {name=l107 lab=ap1}
C {lab_pin.sym} 20 1920 0 0 {name=l108 lab=VDD}
T {3x the control current} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=MAP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l109 lab=ap1}
C {lab_pin.sym} 280 1920 0 0 {name=l110 lab=mx}
C {lab_pin.sym} 320 1950 0 0 {name=l111 lab=fa}
C {lab_pin.sym} 320 1920 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1920 0 0 {name=MAN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l113 lab=fa}
C {lab_pin.sym} 580 1920 0 0 {name=l114 lab=mx}
C {lab_pin.sym} 620 1950 0 0 {name=l115 lab=an1}
C {lab_pin.sym} 620 1920 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1920 0 0 {name=MAN1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l117 lab=an1}
C {lab_pin.sym} 880 1920 0 0 {name=l118 lab=fn}
C {lab_pin.sym} 920 1950 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 920 1920 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1920 0 0 {name=CFA model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l121 lab=fa}
C {lab_pin.sym} 1200 1950 0 0 {name=l122 lab=VSS}
T {60 fF} 1240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1920 0 0 {name=MBP1 l=0.5u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1480 1920 0 0 {name=l124 lab=fp}
C {lab_pin.sym} 1520 1950 0 0 {name=l125 lab=bp1}
C {lab_pin.sym} 1520 1920 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1920 0 0 {name=MBP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l127 lab=bp1}
C {lab_pin.sym} 1780 1920 0 0 {name=l128 lab=fa}
C {lab_pin.sym} 1820 1950 0 0 {name=l129 lab=fb}
C {lab_pin.sym} 1820 1920 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=MBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l131 lab=fb}
C {lab_pin.sym} 2080 1920 0 0 {name=l132 lab=fa}
C {lab_pin.sym} 2120 1950 0 0 {name=l133 lab=bn1}
C {lab_pin.sym} 2120 1920 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1920 0 0 {name=MBN1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1890 0 0 {name=l135 lab=bn1}
C {lab_pin.sym} 2380 1920 0 0 {name=l136 lab=fn}
C {lab_pin.sym} 2420 1950 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2420 1920 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 1920 0 0 {name=CFB model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1890 0 0 {name=l139 lab=fb}
C {lab_pin.sym} 2700 1950 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1920 0 0 {name=MDP1 l=0.5u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1890 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 2980 1920 0 0 {name=l142 lab=fp}
C {lab_pin.sym} 3020 1950 0 0 {name=l143 lab=dp1}
C {lab_pin.sym} 3020 1920 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1920 0 0 {name=MDP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1890 0 0 {name=l145 lab=dp1}
C {lab_pin.sym} 3280 1920 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 3320 1950 0 0 {name=l147 lab=fc}
C {lab_pin.sym} 3320 1920 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1920 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1890 0 0 {name=l149 lab=fc}
C {lab_pin.sym} 3580 1920 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 3620 1950 0 0 {name=l151 lab=dn1}
C {lab_pin.sym} 3620 1920 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1920 0 0 {name=MDN1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1890 0 0 {name=l153 lab=dn1}
C {lab_pin.sym} 3880 1920 0 0 {name=l154 lab=fn}
C {lab_pin.sym} 3920 1950 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3920 1920 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4200 1920 0 0 {name=CFC model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1890 0 0 {name=l157 lab=fc}
C {lab_pin.sym} 4200 1950 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1920 0 0 {name=MEP1 l=0.5u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1890 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 4480 1920 0 0 {name=l168 lab=fp}
C {lab_pin.sym} 4520 1950 0 0 {name=l169 lab=ep1}
C {lab_pin.sym} 4520 1920 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1920 0 0 {name=MEP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1890 0 0 {name=l171 lab=ep1}
C {lab_pin.sym} 4780 1920 0 0 {name=l172 lab=fc}
C {lab_pin.sym} 4820 1950 0 0 {name=l173 lab=fd}
C {lab_pin.sym} 4820 1920 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1920 0 0 {name=MEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1890 0 0 {name=l175 lab=fd}
C {lab_pin.sym} 5080 1920 0 0 {name=l176 lab=fc}
C {lab_pin.sym} 5120 1950 0 0 {name=l177 lab=en1}
C {lab_pin.sym} 5120 1920 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1920 0 0 {name=MEN1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1890 0 0 {name=l179 lab=en1}
C {lab_pin.sym} 5380 1920 0 0 {name=l180 lab=fn}
C {lab_pin.sym} 5420 1950 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 5420 1920 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5700 1920 0 0 {name=CFD model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 1890 0 0 {name=l183 lab=fd}
C {lab_pin.sym} 5700 1950 0 0 {name=l184 lab=VSS}
T {Output buffer} -40 2130 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MOP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l160 lab=fd}
C {lab_pin.sym} 20 2270 0 0 {name=l161 lab=CKD}
C {lab_pin.sym} 20 2240 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 0 {name=l163 lab=CKD}
C {lab_pin.sym} 280 2240 0 0 {name=l164 lab=fd}
C {lab_pin.sym} 320 2270 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 320 2240 0 0 {name=l166 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=IREF}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=BIT_CLK}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=VCTL}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=COARSE}
C {opin.sym} -300 -260 0 0 {name=p8 lab=CKD}
