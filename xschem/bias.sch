v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch : IBIAS mirror with seven switched 10 uA sinks
----------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -200 -520 0 0 {name=p5 lab=I_PA}
C {opin.sym} -200 -500 0 0 {name=p6 lab=I_DLY}
C {opin.sym} -200 -480 0 0 {name=p7 lab=I_PD}
C {opin.sym} -200 -460 0 0 {name=p8 lab=I_VH}
C {opin.sym} -200 -440 0 0 {name=p9 lab=I_VL}
C {opin.sym} -200 -420 0 0 {name=p10 lab=I_VS}
C {opin.sym} -200 -400 0 0 {name=p11 lab=I_PK}
T {input branch, 20 uA} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RCAS w=0.5e-6 l=14.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VG}
T {7.5 kohm, 0.15 V of headroom for the lower devices} 40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCI l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=XI}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MMI l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l7 lab=XI}
C {lab_pin.sym} 180 120 0 0 {name=l8 lab=VG}
C {lab_pin.sym} 220 150 0 0 {name=l9 lab=SI}
C {lab_pin.sym} 220 120 0 0 {name=l10 lab=VSS}
T {long L for matching and output resistance} 260 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MDI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l11 lab=SI}
C {lab_pin.sym} 180 240 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l14 lab=VSS}
T {always on, at the current density of MEN, so the input copies its drop} 260 220 0 0 0.25 0.25 {}
T {cascoded 10 uA sinks, held from 0.3 V to VDD} 0 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MC0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=I_PA}
C {lab_pin.sym} -20 460 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} 20 490 0 0 {name=l17 lab=X0}
C {lab_pin.sym} 20 460 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MM0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l19 lab=X0}
C {lab_pin.sym} -20 580 0 0 {name=l20 lab=VG}
C {lab_pin.sym} 20 610 0 0 {name=l21 lab=SO}
C {lab_pin.sym} 20 580 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=I_DLY}
C {lab_pin.sym} 380 460 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} 420 490 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 420 460 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 580 0 0 {name=MM1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l27 lab=X1}
C {lab_pin.sym} 380 580 0 0 {name=l28 lab=VG}
C {lab_pin.sym} 420 610 0 0 {name=l29 lab=SO}
C {lab_pin.sym} 420 580 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=I_PD}
C {lab_pin.sym} 780 460 0 0 {name=l32 lab=IBIAS}
C {lab_pin.sym} 820 490 0 0 {name=l33 lab=X2}
C {lab_pin.sym} 820 460 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 580 0 0 {name=MM2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l35 lab=X2}
C {lab_pin.sym} 780 580 0 0 {name=l36 lab=VG}
C {lab_pin.sym} 820 610 0 0 {name=l37 lab=SO}
C {lab_pin.sym} 820 580 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=I_VH}
C {lab_pin.sym} 1180 460 0 0 {name=l40 lab=IBIAS}
C {lab_pin.sym} 1220 490 0 0 {name=l41 lab=X3}
C {lab_pin.sym} 1220 460 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MM3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l43 lab=X3}
C {lab_pin.sym} 1180 580 0 0 {name=l44 lab=VG}
C {lab_pin.sym} 1220 610 0 0 {name=l45 lab=SO}
C {lab_pin.sym} 1220 580 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l47 lab=I_VL}
C {lab_pin.sym} 1580 460 0 0 {name=l48 lab=IBIAS}
C {lab_pin.sym} 1620 490 0 0 {name=l49 lab=X4}
C {lab_pin.sym} 1620 460 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=MM4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l51 lab=X4}
C {lab_pin.sym} 1580 580 0 0 {name=l52 lab=VG}
C {lab_pin.sym} 1620 610 0 0 {name=l53 lab=SO}
C {lab_pin.sym} 1620 580 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MC5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l55 lab=I_VS}
C {lab_pin.sym} 1980 460 0 0 {name=l56 lab=IBIAS}
C {lab_pin.sym} 2020 490 0 0 {name=l57 lab=X5}
C {lab_pin.sym} 2020 460 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 0 0 {name=MM5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l59 lab=X5}
C {lab_pin.sym} 1980 580 0 0 {name=l60 lab=VG}
C {lab_pin.sym} 2020 610 0 0 {name=l61 lab=SO}
C {lab_pin.sym} 2020 580 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 460 0 0 {name=MC6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l63 lab=I_PK}
C {lab_pin.sym} 2380 460 0 0 {name=l64 lab=IBIAS}
C {lab_pin.sym} 2420 490 0 0 {name=l65 lab=X6}
C {lab_pin.sym} 2420 460 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 580 0 0 {name=MM6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 0 {name=l67 lab=X6}
C {lab_pin.sym} 2380 580 0 0 {name=l68 lab=VG}
C {lab_pin.sym} 2420 610 0 0 {name=l69 lab=SO}
C {lab_pin.sym} 2420 580 0 0 {name=l70 lab=VSS}
T {enable} 0 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MEN l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=SO}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=VSS}
T {opens every sink while the input keeps taking IBIAS, so the pin never floats} 60 780 0 0 0.25 0.25 {}
T {input clamp} 0 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MCLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l83 lab=IBIAS}
C {lab_pin.sym} -20 1020 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 20 1050 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 20 1020 0 0 {name=l86 lab=VDD}
T {off in operation. While VDD ramps the input cannot take IBIAS, and an ideal source would charge the pin far above VDD, so VG would start EN 0.5 V high and every sink would overshoot for tens of ns} 60 1000 0 0 0.25 0.25 {}
