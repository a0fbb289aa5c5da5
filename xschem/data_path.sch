v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data_path.sch : retiming flip-flops, switch driver and replica} -300 -520 0 0 0.4 0.4 {}
T {Bit clock buffer} -40 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MKP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIT_CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=BIT_CLK}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MKP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ckp}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {Falling-edge sample} -40 210 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=DATA}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=fa}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l21 lab=fa}
C {lab_pin.sym} 280 320 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 320 350 0 0 {name=l23 lab=fx1}
C {lab_pin.sym} 320 320 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l25 lab=fx1}
C {lab_pin.sym} 580 320 0 0 {name=l26 lab=DATA}
C {lab_pin.sym} 620 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 320 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 920 350 0 0 {name=l31 lab=fx2}
C {lab_pin.sym} 920 320 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l33 lab=fx2}
C {lab_pin.sym} 1180 320 0 0 {name=l34 lab=fx1}
C {lab_pin.sym} 1220 350 0 0 {name=l35 lab=fb}
C {lab_pin.sym} 1220 320 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 1480 320 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 1520 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 320 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=MF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1780 320 0 0 {name=l42 lab=fx2}
C {lab_pin.sym} 1820 350 0 0 {name=l43 lab=d1b}
C {lab_pin.sym} 1820 320 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MF8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l45 lab=d1b}
C {lab_pin.sym} 2080 320 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 2120 350 0 0 {name=l47 lab=fc}
C {lab_pin.sym} 2120 320 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MF9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l49 lab=fc}
C {lab_pin.sym} 2380 320 0 0 {name=l50 lab=fx2}
C {lab_pin.sym} 2420 350 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 320 0 0 {name=l52 lab=VSS}
T {Rising-edge sample} -40 530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l54 lab=d1b}
C {lab_pin.sym} 20 670 0 0 {name=l55 lab=ra}
C {lab_pin.sym} 20 640 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l57 lab=ra}
C {lab_pin.sym} 280 640 0 0 {name=l58 lab=ckp}
C {lab_pin.sym} 320 670 0 0 {name=l59 lab=rx1}
C {lab_pin.sym} 320 640 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l61 lab=rx1}
C {lab_pin.sym} 580 640 0 0 {name=l62 lab=d1b}
C {lab_pin.sym} 620 670 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 640 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 880 640 0 0 {name=l66 lab=ckp}
C {lab_pin.sym} 920 670 0 0 {name=l67 lab=rx2}
C {lab_pin.sym} 920 640 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l69 lab=rx2}
C {lab_pin.sym} 1180 640 0 0 {name=l70 lab=rx1}
C {lab_pin.sym} 1220 670 0 0 {name=l71 lab=rb}
C {lab_pin.sym} 1220 640 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l73 lab=rb}
C {lab_pin.sym} 1480 640 0 0 {name=l74 lab=ckp}
C {lab_pin.sym} 1520 670 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 640 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MR7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l78 lab=rx2}
C {lab_pin.sym} 1820 670 0 0 {name=l79 lab=d2}
C {lab_pin.sym} 1820 640 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MR8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l81 lab=d2}
C {lab_pin.sym} 2080 640 0 0 {name=l82 lab=ckp}
C {lab_pin.sym} 2120 670 0 0 {name=l83 lab=rc}
C {lab_pin.sym} 2120 640 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MR9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l85 lab=rc}
C {lab_pin.sym} 2380 640 0 0 {name=l86 lab=rx2}
C {lab_pin.sym} 2420 670 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2420 640 0 0 {name=l88 lab=VSS}
T {Switch flip-flop} -40 850 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=d2}
C {lab_pin.sym} 20 990 0 0 {name=l91 lab=sa}
C {lab_pin.sym} 20 960 0 0 {name=l92 lab=VDD}
T {wide for matching} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l93 lab=sa}
C {lab_pin.sym} 280 960 0 0 {name=l94 lab=CKD}
C {lab_pin.sym} 320 990 0 0 {name=l95 lab=sx1}
C {lab_pin.sym} 320 960 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l97 lab=sx1}
C {lab_pin.sym} 580 960 0 0 {name=l98 lab=d2}
C {lab_pin.sym} 620 990 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l102 lab=CKD}
C {lab_pin.sym} 920 990 0 0 {name=l103 lab=sx2}
C {lab_pin.sym} 920 960 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l105 lab=sx2}
C {lab_pin.sym} 1180 960 0 0 {name=l106 lab=sx1}
C {lab_pin.sym} 1220 990 0 0 {name=l107 lab=sb}
C {lab_pin.sym} 1220 960 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l109 lab=sb}
C {lab_pin.sym} 1480 960 0 0 {name=l110 lab=CKD}
C {lab_pin.sym} 1520 990 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 960 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 960 0 0 {name=l114 lab=sx2}
C {lab_pin.sym} 1820 990 0 0 {name=l115 lab=sqb}
C {lab_pin.sym} 1820 960 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MS8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l117 lab=sqb}
C {lab_pin.sym} 2080 960 0 0 {name=l118 lab=CKD}
C {lab_pin.sym} 2120 990 0 0 {name=l119 lab=sc}
C {lab_pin.sym} 2120 960 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MS9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l121 lab=sc}
C {lab_pin.sym} 2380 960 0 0 {name=l122 lab=sx2}
C {lab_pin.sym} 2420 990 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 960 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 960 0 0 {name=MSOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2680 960 0 0 {name=l126 lab=sqb}
C {lab_pin.sym} 2720 990 0 0 {name=l127 lab=sq}
C {lab_pin.sym} 2720 960 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 960 0 0 {name=MSON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Output skewed on purpose: sq falls fast and rises slowly, so that the switch closes about 100 ps
earlier against its opening than an even stage would. The closing is slowed by the switch's Miller
charge, and the tank current crosses about 54 ps earlier once the switch is closed (dll bench, typical).} 2700 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 930 0 0 {name=l129 lab=sq}
C {lab_pin.sym} 2980 960 0 0 {name=l130 lab=sqb}
C {lab_pin.sym} 3020 990 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 960 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 960 0 0 {name=MSDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 930 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 3280 960 0 0 {name=l134 lab=sqb}
C {lab_pin.sym} 3320 990 0 0 {name=l135 lab=sdum}
C {lab_pin.sym} 3320 960 0 0 {name=l136 lab=VDD}
T {loads sqb like the toggle feedback} 3340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 960 0 0 {name=MSDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l137 lab=sdum}
C {lab_pin.sym} 3580 960 0 0 {name=l138 lab=sqb}
C {lab_pin.sym} 3620 990 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 3620 960 0 0 {name=l140 lab=VSS}
T {Switch driver} -40 1170 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MWP1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.5 um: rest of the edge skew} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l142 lab=sq}
C {lab_pin.sym} 20 1310 0 0 {name=l143 lab=SW}
C {lab_pin.sym} 20 1280 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MWP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 280 1280 0 0 {name=l146 lab=EN}
C {lab_pin.sym} 320 1310 0 0 {name=l147 lab=SW}
C {lab_pin.sym} 320 1280 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=MWN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l149 lab=SW}
C {lab_pin.sym} 580 1280 0 0 {name=l150 lab=sq}
C {lab_pin.sym} 620 1310 0 0 {name=l151 lab=wn}
C {lab_pin.sym} 620 1280 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=MWN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l153 lab=wn}
C {lab_pin.sym} 880 1280 0 0 {name=l154 lab=EN}
C {lab_pin.sym} 920 1310 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 920 1280 0 0 {name=l156 lab=VSS}
T {Replica flip-flop} -40 1490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l158 lab=tqb}
C {lab_pin.sym} 20 1630 0 0 {name=l159 lab=ta}
C {lab_pin.sym} 20 1600 0 0 {name=l160 lab=VDD}
T {toggles at every CKD edge} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l161 lab=ta}
C {lab_pin.sym} 280 1600 0 0 {name=l162 lab=CKD}
C {lab_pin.sym} 320 1630 0 0 {name=l163 lab=tx1}
C {lab_pin.sym} 320 1600 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l165 lab=tx1}
C {lab_pin.sym} 580 1600 0 0 {name=l166 lab=tqb}
C {lab_pin.sym} 620 1630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MT4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 880 1600 0 0 {name=l170 lab=CKD}
C {lab_pin.sym} 920 1630 0 0 {name=l171 lab=tx2}
C {lab_pin.sym} 920 1600 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l173 lab=tx2}
C {lab_pin.sym} 1180 1600 0 0 {name=l174 lab=tx1}
C {lab_pin.sym} 1220 1630 0 0 {name=l175 lab=tb}
C {lab_pin.sym} 1220 1600 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MT6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l177 lab=tb}
C {lab_pin.sym} 1480 1600 0 0 {name=l178 lab=CKD}
C {lab_pin.sym} 1520 1630 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MT7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l182 lab=tx2}
C {lab_pin.sym} 1820 1630 0 0 {name=l183 lab=tqb}
C {lab_pin.sym} 1820 1600 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MT8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l185 lab=tqb}
C {lab_pin.sym} 2080 1600 0 0 {name=l186 lab=CKD}
C {lab_pin.sym} 2120 1630 0 0 {name=l187 lab=tc}
C {lab_pin.sym} 2120 1600 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MT9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l189 lab=tc}
C {lab_pin.sym} 2380 1600 0 0 {name=l190 lab=tx2}
C {lab_pin.sym} 2420 1630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2420 1600 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MTOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2680 1600 0 0 {name=l194 lab=tqb}
C {lab_pin.sym} 2720 1630 0 0 {name=l195 lab=tq}
C {lab_pin.sym} 2720 1600 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MTON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {skewed as the switch flip-flop} 2700 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 1570 0 0 {name=l197 lab=tq}
C {lab_pin.sym} 2980 1600 0 0 {name=l198 lab=tqb}
C {lab_pin.sym} 3020 1630 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 3020 1600 0 0 {name=l200 lab=VSS}
T {Replica switch driver} -40 1810 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MVP1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWP1} 40 1980 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l202 lab=tq}
C {lab_pin.sym} 20 1950 0 0 {name=l203 lab=rsw}
C {lab_pin.sym} 20 1920 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=MVP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 280 1920 0 0 {name=l206 lab=EN}
C {lab_pin.sym} 320 1950 0 0 {name=l207 lab=rsw}
C {lab_pin.sym} 320 1920 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1920 0 0 {name=MVN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l209 lab=rsw}
C {lab_pin.sym} 580 1920 0 0 {name=l210 lab=tq}
C {lab_pin.sym} 620 1950 0 0 {name=l211 lab=vn}
C {lab_pin.sym} 620 1920 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1920 0 0 {name=MVN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l213 lab=vn}
C {lab_pin.sym} 880 1920 0 0 {name=l214 lab=EN}
C {lab_pin.sym} 920 1950 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 920 1920 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1920 0 0 {name=CVW model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l217 lab=rsw}
C {lab_pin.sym} 1200 1950 0 0 {name=l218 lab=VSS}
T {25 fF: the SW wire to the clipper} 1240 1960 0 0 0.2 0.2 {}
T {Replica of the clipper gate driver} -40 2130 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l220 lab=rsw}
C {lab_pin.sym} 20 2270 0 0 {name=l221 lab=rswb}
C {lab_pin.sym} 20 2240 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=MGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 0 {name=l223 lab=rswb}
C {lab_pin.sym} 280 2240 0 0 {name=l224 lab=rsw}
C {lab_pin.sym} 320 2270 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 320 2240 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2240 0 0 {name=MGLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 580 2240 0 0 {name=l228 lab=rsw}
C {lab_pin.sym} 620 2270 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 620 2240 0 0 {name=l230 lab=VDD}
T {gate load of the shunt NOR} 640 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2240 0 0 {name=MGLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2210 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 880 2240 0 0 {name=l232 lab=rsw}
C {lab_pin.sym} 920 2270 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 920 2240 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2240 0 0 {name=MG11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2210 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1180 2240 0 0 {name=l236 lab=rswb}
C {lab_pin.sym} 1220 2270 0 0 {name=l237 lab=X}
C {lab_pin.sym} 1220 2240 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2240 0 0 {name=MG12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1480 2240 0 0 {name=l240 lab=EN}
C {lab_pin.sym} 1520 2270 0 0 {name=l241 lab=X}
C {lab_pin.sym} 1520 2240 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2240 0 0 {name=MG13 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 0 {name=l243 lab=X}
C {lab_pin.sym} 1780 2240 0 0 {name=l244 lab=rswb}
C {lab_pin.sym} 1820 2270 0 0 {name=l245 lab=gx}
C {lab_pin.sym} 1820 2240 0 0 {name=l246 lab=VSS}
T {slew limit as in the clipper} 1840 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2240 0 0 {name=MG14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 0 {name=l247 lab=gx}
C {lab_pin.sym} 2080 2240 0 0 {name=l248 lab=EN}
C {lab_pin.sym} 2120 2270 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 2120 2240 0 0 {name=l250 lab=VSS}
T {Dummy OOK switch and shunt driver load} -40 2450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MGD l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l251 lab=dswm}
C {lab_pin.sym} -20 2560 0 0 {name=l252 lab=X}
C {lab_pin.sym} 20 2590 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 20 2560 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=MGC l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2530 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 280 2560 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 320 2590 0 0 {name=l257 lab=dswm}
C {lab_pin.sym} 320 2560 0 0 {name=l258 lab=VSS}
T {cascode with its drain grounded, no current. Its gate must follow the gate of the clipper's M7} 340 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2560 0 0 {name=MGSP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 580 2560 0 0 {name=l260 lab=X}
C {lab_pin.sym} 620 2590 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 620 2560 0 0 {name=l262 lab=VDD}
T {shunt driver gates} 640 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2560 0 0 {name=MGSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2530 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 880 2560 0 0 {name=l264 lab=X}
C {lab_pin.sym} 920 2590 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 920 2560 0 0 {name=l266 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=BIT_CLK}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=CKD}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=DATA}
C {opin.sym} -300 -280 0 0 {name=p7 lab=SW}
C {opin.sym} -300 -260 0 0 {name=p8 lab=X}
