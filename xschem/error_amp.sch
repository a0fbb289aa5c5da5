v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp.sch : self-biased PMOS-input error amplifier} -300 -520 0 0 0.4 0.4 {}
T {Constant-gm reference} -40 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=rs}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=rs}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=VDD}
T {MB2 is four MB1 on RB, so the gm of MB1 is set by RB alone. MB1 runs at the input pair's current per W/L (5 uA at typical), so M1 and M2 keep twice that gm over corners} 1240 40 0 0 0.2 0.2 {}
T {long NMOS mirror: little change with the supply} 640 40 0 0 0.2 0.2 {}
T {Start-up and enable} -40 210 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MS1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=pb}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=sx}
C {lab_pin.sym} 20 320 0 0 {name=l22 lab=VSS}
T {pulls pb down while EN is high and sy is high} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l69 lab=sx}
C {lab_pin.sym} -20 460 0 0 {name=l70 lab=sy}
C {lab_pin.sym} 20 490 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 320 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 620 350 0 0 {name=l75 lab=sy}
C {lab_pin.sym} 620 320 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MS4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=sy}
C {lab_pin.sym} 580 460 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 620 490 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 460 0 0 {name=l80 lab=VSS}
T {MS4 mirrors half of MB4's current and outruns the weak MS3 once the reference runs, so sy falls and the bleed stops at every corner} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 280 320 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 320 350 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 320 320 0 0 {name=l26 lab=VDD}
T {Input stage} -40 530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l27 lab=tail}
C {lab_pin.sym} -20 640 0 0 {name=l28 lab=INM}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 20 640 0 0 {name=l30 lab=VDD}
T {moderate inversion for gm, 80 um2 for offset} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 280 640 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 320 670 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 320 640 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 580 640 0 0 {name=l36 lab=n1}
C {lab_pin.sym} 620 670 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 640 0 0 {name=l38 lab=VSS}
T {low VGS keeps M1 and M2 saturated at 75 mV in} 640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 880 640 0 0 {name=l40 lab=n2}
C {lab_pin.sym} 920 670 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 920 640 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M5 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 1220 670 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1220 640 0 0 {name=l46 lab=VDD}
T {4x MB1 at its L, 20 uA tail at typical} 1240 680 0 0 0.2 0.2 {}
T {Current outputs} -40 850 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M6 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l47 lab=c6}
C {lab_pin.sym} -20 960 0 0 {name=l48 lab=n2}
C {lab_pin.sym} 20 990 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l50 lab=VSS}
T {long NMOS mirrors, cascoded below} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=M7 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l51 lab=c7}
C {lab_pin.sym} 280 960 0 0 {name=l52 lab=n1}
C {lab_pin.sym} 320 990 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 320 960 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=M8 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 580 960 0 0 {name=l56 lab=n3}
C {lab_pin.sym} 620 990 0 0 {name=l57 lab=n3}
C {lab_pin.sym} 620 960 0 0 {name=l58 lab=VDD}
T {W/L of 64 for a low VSD. L = 0.5 um keeps the mirror pole near 50 MHz} 640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=M9 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l60 lab=n3}
C {lab_pin.sym} 920 990 0 0 {name=l61 lab=c9}
C {lab_pin.sym} 920 960 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l63 lab=cz}
C {lab_pin.sym} 1200 990 0 0 {name=l64 lab=VSS}
T {3.0 pF: 49 degrees at slow's highest gain with the detector's gain there, which sets the time constant at the lowest gain. The mirror poles at n1 to n3 cost 20 to 30 degrees there} 1240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 960 0 0 {name=RZ w=0.5u l=11.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 930 0 0 {name=l65 lab=VCTL}
C {lab_pin.sym} 1500 990 0 0 {name=l66 lab=cz}
T {zero a fifth below the A filter's pole, rppd and cmim like RA and CA so it tracks the corner} 1540 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l67 lab=VCTL}
C {lab_pin.sym} 1800 990 0 0 {name=l68 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=INM}
C {opin.sym} -300 -300 0 0 {name=p6 lab=VCTL}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=PRESET}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=PRESET_B}
T {Preset bypass} -40 1170 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MZN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l901 lab=VCTL}
C {lab_pin.sym} -20 1280 0 0 {name=l902 lab=PRESET}
C {lab_pin.sym} 20 1310 0 0 {name=l903 lab=cz}
C {lab_pin.sym} 20 1280 0 0 {name=l904 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MZP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l905 lab=cz}
C {lab_pin.sym} 280 1280 0 0 {name=l906 lab=PRESET_B}
C {lab_pin.sym} 320 1310 0 0 {name=l907 lab=VCTL}
C {lab_pin.sym} 320 1280 0 0 {name=l908 lab=cz}
T {shorts RZ while VCTL is preset, so CC charges in a few ns instead of RZ CC (19 ns) and VCTL does not step to CC's voltage at release. PMOS in its own well at cz} 40 1320 0 0 0.2 0.2 {}
T {Output cascodes} -40 1420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1530 0 0 {name=MC6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 0 {name=l101 lab=VCTL}
C {lab_pin.sym} -20 1530 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 20 1560 0 0 {name=l103 lab=c6}
C {lab_pin.sym} 20 1530 0 0 {name=l104 lab=VSS}
T {MC6 and MC7 share pb, so M6 and M7 sit at the same VDS whatever VCTL is and their error cancels in the output; pb - VGS leaves M6 saturated at VCTL 0.45 V, the lowest point of the DC runs} 40 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1530 0 0 {name=MC7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1500 0 0 {name=l105 lab=n3}
C {lab_pin.sym} 280 1530 0 0 {name=l106 lab=pb}
C {lab_pin.sym} 320 1560 0 0 {name=l107 lab=c7}
C {lab_pin.sym} 320 1530 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1530 0 0 {name=MC9 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1500 0 0 {name=l109 lab=c9}
C {lab_pin.sym} 880 1530 0 0 {name=l110 lab=c7}
C {lab_pin.sym} 920 1560 0 0 {name=l111 lab=VCTL}
C {lab_pin.sym} 920 1530 0 0 {name=l112 lab=VDD}
T {gate at c7, one VGS below pb: c9 sits one VSG above it, near n3, so M9 copies M8 at nearly its own VSD. From VCTL 0.45 to 0.68 V the offset INP - INM is 0.2 to 0.6 mV at typical, 0.6 to 1.1 mV at slow and -2.4 to -0.1 mV at fast, against -8.9 to -3.2, -4.8 to +1.1 and -13.5 to -7.8 mV without the cascodes (DC runs, schematic)} 940 1570 0 0 0.2 0.2 {}
