v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
peak_detector.sch : AC-coupled source-follower peak detector, two holds
----------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 -540 0 0 {name=p4 lab=IREF}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=ANT}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=RST}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=SEL}
C {iopin.sym} -200 -460 0 0 {name=p8 lab=HA}
C {iopin.sym} -200 -440 0 0 {name=p9 lab=HB}
T {bias} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {takes the 10 uA from bias} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MNR l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 280 160 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 320 190 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 160 0 0 {name=l12 lab=VSS}
T {long and narrow, so the holds sit near 0.5 V where the comparator pair conducts} 360 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 580 160 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 620 190 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 880 160 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 920 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 160 0 0 {name=l24 lab=VSS}
T {detector} 0 320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 420 0 0 {name=RG w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 0 {name=l25 lab=VB}
C {lab_pin.sym} 0 450 0 0 {name=l26 lab=G}
T {200 kohm, 10 ns with CC} 40 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=CC model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l27 lab=ANT}
C {lab_pin.sym} 200 450 0 0 {name=l28 lab=G}
T {40 fF in series with about 5 fF at G, so ANT sees about 5 fF} 240 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 420 0 0 {name=l30 lab=G}
C {lab_pin.sym} 420 450 0 0 {name=l31 lab=S}
C {lab_pin.sym} 420 420 0 0 {name=l32 lab=VSS}
T {charges the collecting hold on positive peaks only} 460 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l33 lab=S}
C {lab_pin.sym} 680 420 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 720 450 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 420 0 0 {name=l36 lab=VSS}
T {hold selection} 0 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=SEL}
C {lab_pin.sym} 20 730 0 0 {name=l39 lab=SELB}
C {lab_pin.sym} 20 700 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l41 lab=SELB}
C {lab_pin.sym} -20 860 0 0 {name=l42 lab=SEL}
C {lab_pin.sym} 20 890 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 860 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l45 lab=HA}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=SELB}
C {lab_pin.sym} 320 730 0 0 {name=l47 lab=S}
C {lab_pin.sym} 320 700 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l49 lab=HB}
C {lab_pin.sym} 580 700 0 0 {name=l50 lab=SEL}
C {lab_pin.sym} 620 730 0 0 {name=l51 lab=S}
C {lab_pin.sym} 620 700 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=MSAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l53 lab=HA}
C {lab_pin.sym} 280 860 0 0 {name=l54 lab=SEL}
C {lab_pin.sym} 320 890 0 0 {name=l55 lab=S}
C {lab_pin.sym} 320 860 0 0 {name=l56 lab=VDD}
T {full gates, because an NMOS alone starves the hold near 0.45 V at slow} 360 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 860 0 0 {name=MSBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l57 lab=HB}
C {lab_pin.sym} 580 860 0 0 {name=l58 lab=SELB}
C {lab_pin.sym} 620 890 0 0 {name=l59 lab=S}
C {lab_pin.sym} 620 860 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CA model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l61 lab=HA}
C {lab_pin.sym} 900 730 0 0 {name=l62 lab=VSS}
T {0.3 pF} 940 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l63 lab=HB}
C {lab_pin.sym} 1100 730 0 0 {name=l64 lab=VSS}
