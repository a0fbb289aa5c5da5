v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
comparator.sch : StrongARM comparator with set-reset output
----------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=CLK}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=INP}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=INM}
C {opin.sym} -200 -480 0 0 {name=p7 lab=OUT}
T {EN drives no device, because the latch draws no static current and CLK stops with EN} 0 -200 0 0 0.25 0.25 {}
T {StrongARM latch} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l1 lab=T}
C {lab_pin.sym} 280 400 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 320 430 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=DN}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 290 0 0 {name=l7 lab=T}
C {lab_pin.sym} 20 260 0 0 {name=l8 lab=VSS}
T {resolves 1 mV at the 0.45 to 0.7 V hold level} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l9 lab=DP}
C {lab_pin.sym} 580 260 0 0 {name=l10 lab=INM}
C {lab_pin.sym} 620 290 0 0 {name=l11 lab=T}
C {lab_pin.sym} 620 260 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 20 150 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 20 120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 580 120 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 620 150 0 0 {name=l19 lab=DP}
C {lab_pin.sym} 620 120 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=DP}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=DN}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
T {equalizes the pair drains while CLK is low, because a long-idle input leaves its drain apart} 360 180 0 0 0.25 0.25 {}
T {output latch, set by OUTN and reset by OUTP} 1000 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
T {overpowers the keeper} 1060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 1320 30 0 0 {name=l47 lab=OUTB}
C {lab_pin.sym} 1320 0 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MKP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=OUT}
C {lab_pin.sym} 1020 230 0 0 {name=l51 lab=OUTB}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=VDD}
T {weak keeper} 1060 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MKN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l53 lab=OUTB}
C {lab_pin.sym} 980 360 0 0 {name=l54 lab=OUT}
C {lab_pin.sym} 1020 390 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 360 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MKP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 1320 230 0 0 {name=l59 lab=OUT}
C {lab_pin.sym} 1320 200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MKN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1280 360 0 0 {name=l62 lab=OUTB}
C {lab_pin.sym} 1320 390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 360 0 0 {name=l64 lab=VSS}
