v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vref_low.sch : lower clip reference, servoed replica
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IREF}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=TAP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=REP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=HI}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=LO}
T {bias} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=VDD}
T {40 uA, so G rises far enough to shut M10 at fast} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 20 390 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 360 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 lab=NB}
C {lab_pin.sym} -20 540 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 20 570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l17 lab=REP}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 750 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l20 lab=VSS}
T {replica current, 1/100 of the stack's} 60 700 0 0 0.2 0.2 {}
T {error amplifier} 380 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M6 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=REP}
C {lab_pin.sym} 440 30 0 0 {name=l23 lab=MIR}
C {lab_pin.sym} 440 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 180 0 0 {name=M7 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 400 180 0 0 {name=l26 lab=TAP}
C {lab_pin.sym} 440 210 0 0 {name=l27 lab=G}
C {lab_pin.sym} 440 180 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=M8 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l29 lab=MIR}
C {lab_pin.sym} 400 360 0 0 {name=l30 lab=MIR}
C {lab_pin.sym} 440 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 360 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=M9 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l33 lab=G}
C {lab_pin.sym} 400 540 0 0 {name=l34 lab=MIR}
C {lab_pin.sym} 440 570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 440 540 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 690 0 0 {name=l37 lab=G}
C {lab_pin.sym} 420 750 0 0 {name=l38 lab=MIR}
T {40 k: gain near 4, so G stays a fast pole} 460 700 0 0 0.2 0.2 {}
T {source and park} 800 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M10 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=G}
C {lab_pin.sym} 860 30 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 860 0 0 0 {name=l42 lab=VDD}
T {1.2 mA at 0.1 V headroom} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 180 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l43 lab=G}
C {lab_pin.sym} 820 180 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 860 210 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 860 180 0 0 {name=l46 lab=VDD}
T {EN low parks VREF at VDD} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 360 0 0 {name=C1 model=cap_cmim w=115.5e-6 l=115.5e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 840 330 0 0 {name=l47 lab=VREF}
C {lab_pin.sym} 840 390 0 0 {name=l48 lab=VSS}
T {200 pF in ten} 880 340 0 0 0.2 0.2 {}
T {DAC padding} 1220 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1260 30 0 0 {name=l50 lab=HI}
T {50 k: HI at 0.5 VDD} 1300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 180 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 150 0 0 {name=l51 lab=LO}
C {lab_pin.sym} 1260 210 0 0 {name=l52 lab=VSS}
T {10 k: LO at 0.1 VDD, also the VREF_S setpoint} 1300 160 0 0 0.2 0.2 {}
