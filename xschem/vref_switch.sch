v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vref_switch.sch : AC ground of the OOK switch
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IREF}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=TAP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=SENSE}
T {bias} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=VDD}
T {20 uA} 60 160 0 0 0.2 0.2 {}
T {error amplifier} 380 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M3 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=SENSE}
C {lab_pin.sym} 440 30 0 0 {name=l11 lab=MIR}
C {lab_pin.sym} 440 0 0 0 {name=l12 lab=VDD}
T {SENSE taps VREF at the switch} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 180 0 0 {name=M4 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 400 180 0 0 {name=l14 lab=TAP}
C {lab_pin.sym} 440 210 0 0 {name=l15 lab=G}
C {lab_pin.sym} 440 180 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=M5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l17 lab=MIR}
C {lab_pin.sym} 400 360 0 0 {name=l18 lab=MIR}
C {lab_pin.sym} 440 390 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 440 360 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=M6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l21 lab=G}
C {lab_pin.sym} 400 540 0 0 {name=l22 lab=MIR}
C {lab_pin.sym} 440 570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 440 540 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 690 0 0 {name=l25 lab=G}
C {lab_pin.sym} 420 750 0 0 {name=l26 lab=MIR}
T {40 k: gain near 4, so G stays a fast pole} 460 700 0 0 0.2 0.2 {}
T {sink and park} 800 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M7 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=G}
C {lab_pin.sym} 860 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l30 lab=VSS}
T {lower stack current in zeros} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 180 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 180 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 860 210 0 0 {name=l33 lab=G}
C {lab_pin.sym} 860 180 0 0 {name=l34 lab=VDD}
T {EN low parks VREF at VSS} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=M9 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 360 0 0 {name=l36 lab=IREF}
C {lab_pin.sym} 860 390 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 860 360 0 0 {name=l38 lab=VDD}
T {120 uA keeps the loop fast in ones} 900 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 540 0 0 {name=C1 model=cap_cmim w=115.5e-6 l=115.5e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l39 lab=VREF}
C {lab_pin.sym} 840 570 0 0 {name=l40 lab=VSS}
T {60 pF in three} 880 520 0 0 0.2 0.2 {}
