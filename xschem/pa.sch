v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pa.sch : class-C PA, sg13_hv common source
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IREF}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=DRIVE}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=TANK}
T {gate bias} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=BIAS}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=VDD}
T {4 x IREF} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=BIAS}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=BIAS}
C {lab_pin.sym} 20 390 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l12 lab=VSS}
T {bias at threshold, tracks M4} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l13 lab=BIAS}
C {lab_pin.sym} 0 570 0 0 {name=l14 lab=VSS}
T {2 pF: stops the diode rectifying the drive} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l15 lab=BIAS}
C {lab_pin.sym} 0 750 0 0 {name=l16 lab=GATE}
T {2 k: settles in 10 ns} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l17 lab=DRIVE}
C {lab_pin.sym} 0 930 0 0 {name=l18 lab=GATE}
T {2 pF: 0.85 of DRIVE at the gate} 40 880 0 0 0.2 0.2 {}
T {EN needs no device here: IREF stops while EN is low, and M3 then drains BIAS} -40 -140 0 0 0.25 0.25 {}
T {PA} 380 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M4 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l19 lab=TANK}
C {lab_pin.sym} 400 0 0 0 {name=l20 lab=GATE}
C {lab_pin.sym} 440 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l22 lab=VSS}
T {I_pk near 3 mA} 480 -20 0 0 0.2 0.2 {}
