v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_detector.sch : tank phase detector, filters, sampler and preset} -300 -520 0 0 0.4 0.4 {}
T {Digitizer: P is the self-biased inverter's own output, one gate after DRIVE} -40 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CAC model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=DRIVE}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=dg}
T {16 fF tap keeps the PA gate load low} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RFB w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=P}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=dg}
T {self-bias at the trip point} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=dg}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=P}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=P}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=dg}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=de}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=de}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {Sampler clock} -40 210 0 0 0.35 0.35 {}
T {sck follows rp, which arms the P flip-flop, by three gates, and the sampler reads pbd, whose next gate clocks it,
so tau_d lies a fixed number of gates after the flip-flop's race point at every corner} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MSC1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MSC1P_t lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l_MSC1P_g lab=rp}
C {lab_pin.sym} 20 350 0 0 {name=l_MSC1P_b lab=sd1}
C {lab_pin.sym} 20 320 0 0 {name=l_MSC1P_w lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MSC1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l_MSC1N_t lab=sd1}
C {lab_pin.sym} 280 320 0 0 {name=l_MSC1N_g lab=rp}
C {lab_pin.sym} 320 350 0 0 {name=l_MSC1N_b lab=VSS}
C {lab_pin.sym} 320 320 0 0 {name=l_MSC1N_w lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MSC2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l_MSC2P_t lab=VDD}
C {lab_pin.sym} 580 320 0 0 {name=l_MSC2P_g lab=sd1}
C {lab_pin.sym} 620 350 0 0 {name=l_MSC2P_b lab=sd2}
C {lab_pin.sym} 620 320 0 0 {name=l_MSC2P_w lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MSC2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l_MSC2N_t lab=sd2}
C {lab_pin.sym} 880 320 0 0 {name=l_MSC2N_g lab=sd1}
C {lab_pin.sym} 920 350 0 0 {name=l_MSC2N_b lab=VSS}
C {lab_pin.sym} 920 320 0 0 {name=l_MSC2N_w lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MSC3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l_MSC3P_t lab=VDD}
C {lab_pin.sym} 1180 320 0 0 {name=l_MSC3P_g lab=sd2}
C {lab_pin.sym} 1220 350 0 0 {name=l_MSC3P_b lab=sck}
C {lab_pin.sym} 1220 320 0 0 {name=l_MSC3P_w lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MSC3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l_MSC3N_t lab=sck}
C {lab_pin.sym} 1480 320 0 0 {name=l_MSC3N_g lab=sd2}
C {lab_pin.sym} 1520 350 0 0 {name=l_MSC3N_b lab=VSS}
C {lab_pin.sym} 1520 320 0 0 {name=l_MSC3N_w lab=VSS}
T {two L = 0.25 um stages: 130 ps past the race at typical, 190 ps at slow, above the polarity split and setup} 40 370 0 0 0.2 0.2 {}
T {P and X clocks} -40 530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l36 lab=P}
C {lab_pin.sym} 20 670 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 20 640 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MPBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 280 640 0 0 {name=l40 lab=P}
C {lab_pin.sym} 320 670 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 320 640 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MPRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 580 640 0 0 {name=l44 lab=pbd}
C {lab_pin.sym} 620 670 0 0 {name=l45 lab=pr}
C {lab_pin.sym} 620 640 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=MPRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l47 lab=pr}
C {lab_pin.sym} 880 640 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 920 670 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 920 640 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MDX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l52 lab=X}
C {lab_pin.sym} 1220 670 0 0 {name=l53 lab=xt1}
C {lab_pin.sym} 1220 640 0 0 {name=l54 lab=VDD}
T {digitizer copy: X passes the same inverter and enable foot as DRIVE} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MDX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l55 lab=xt1}
C {lab_pin.sym} 1480 640 0 0 {name=l56 lab=X}
C {lab_pin.sym} 1520 670 0 0 {name=l57 lab=xe}
C {lab_pin.sym} 1520 640 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=MDX3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l2001 lab=xe}
C {lab_pin.sym} 1480 760 0 0 {name=l2002 lab=EN}
C {lab_pin.sym} 1520 790 0 0 {name=l2003 lab=VSS}
C {lab_pin.sym} 1520 760 0 0 {name=l2004 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MXBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l60 lab=xt1}
C {lab_pin.sym} 1820 670 0 0 {name=l61 lab=xb}
C {lab_pin.sym} 1820 640 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MXBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l63 lab=xb}
C {lab_pin.sym} 2080 640 0 0 {name=l64 lab=xt1}
C {lab_pin.sym} 2120 670 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2120 640 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=MXRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2380 640 0 0 {name=l68 lab=xb}
C {lab_pin.sym} 2420 670 0 0 {name=l69 lab=xr}
C {lab_pin.sym} 2420 640 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 640 0 0 {name=MXRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 610 0 0 {name=l71 lab=xr}
C {lab_pin.sym} 2680 640 0 0 {name=l72 lab=xb}
C {lab_pin.sym} 2720 670 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2720 640 0 0 {name=l74 lab=VSS}
T {Pulse flip-flops} -40 850 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MXR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l76 lab=rx}
C {lab_pin.sym} 20 990 0 0 {name=l77 lab=xrp}
C {lab_pin.sym} 20 960 0 0 {name=l78 lab=VDD}
T {X rising} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MXR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l79 lab=xrp}
C {lab_pin.sym} 280 960 0 0 {name=l80 lab=xr}
C {lab_pin.sym} 320 990 0 0 {name=l81 lab=xrx}
C {lab_pin.sym} 320 960 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MXR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=xrx}
C {lab_pin.sym} 580 960 0 0 {name=l84 lab=rx}
C {lab_pin.sym} 620 990 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=MXR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l88 lab=xrx}
C {lab_pin.sym} 920 990 0 0 {name=l89 lab=qxr}
C {lab_pin.sym} 920 960 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MXR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l91 lab=qxr}
C {lab_pin.sym} 1180 960 0 0 {name=l92 lab=xr}
C {lab_pin.sym} 1220 990 0 0 {name=l93 lab=xrm}
C {lab_pin.sym} 1220 960 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MXR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l95 lab=xrm}
C {lab_pin.sym} 1480 960 0 0 {name=l96 lab=xrx}
C {lab_pin.sym} 1520 990 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1520 960 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MXF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1780 960 0 0 {name=l100 lab=rx}
C {lab_pin.sym} 1820 990 0 0 {name=l101 lab=xfp}
C {lab_pin.sym} 1820 960 0 0 {name=l102 lab=VDD}
T {X falling} 1840 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 960 0 0 {name=MXF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l103 lab=xfp}
C {lab_pin.sym} 2080 960 0 0 {name=l104 lab=xb}
C {lab_pin.sym} 2120 990 0 0 {name=l105 lab=xfx}
C {lab_pin.sym} 2120 960 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MXF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l107 lab=xfx}
C {lab_pin.sym} 2380 960 0 0 {name=l108 lab=rx}
C {lab_pin.sym} 2420 990 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2420 960 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 960 0 0 {name=MXF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2680 960 0 0 {name=l112 lab=xfx}
C {lab_pin.sym} 2720 990 0 0 {name=l113 lab=qxf}
C {lab_pin.sym} 2720 960 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 960 0 0 {name=MXF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l115 lab=qxf}
C {lab_pin.sym} 2980 960 0 0 {name=l116 lab=xb}
C {lab_pin.sym} 3020 990 0 0 {name=l117 lab=xfm}
C {lab_pin.sym} 3020 960 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 960 0 0 {name=MXF6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 930 0 0 {name=l119 lab=xfm}
C {lab_pin.sym} 3280 960 0 0 {name=l120 lab=xfx}
C {lab_pin.sym} 3320 990 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 3320 960 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 960 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 3580 960 0 0 {name=l124 lab=rp}
C {lab_pin.sym} 3620 990 0 0 {name=l125 lab=prp}
C {lab_pin.sym} 3620 960 0 0 {name=l126 lab=VDD}
T {first P rise after X} 3640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 960 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 930 0 0 {name=l127 lab=prp}
C {lab_pin.sym} 3880 960 0 0 {name=l128 lab=pr}
C {lab_pin.sym} 3920 990 0 0 {name=l129 lab=prx}
C {lab_pin.sym} 3920 960 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 960 0 0 {name=MPR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 0 {name=l131 lab=prx}
C {lab_pin.sym} 4180 960 0 0 {name=l132 lab=rp}
C {lab_pin.sym} 4220 990 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 4220 960 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 960 0 0 {name=MPR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 930 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 4480 960 0 0 {name=l136 lab=prx}
C {lab_pin.sym} 4520 990 0 0 {name=l137 lab=qpr}
C {lab_pin.sym} 4520 960 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 960 0 0 {name=MPR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 930 0 0 {name=l139 lab=qpr}
C {lab_pin.sym} 4780 960 0 0 {name=l140 lab=pr}
C {lab_pin.sym} 4820 990 0 0 {name=l141 lab=prm}
C {lab_pin.sym} 4820 960 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 960 0 0 {name=MPR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 930 0 0 {name=l143 lab=prm}
C {lab_pin.sym} 5080 960 0 0 {name=l144 lab=prx}
C {lab_pin.sym} 5120 990 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 5120 960 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 960 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 930 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 5380 960 0 0 {name=l148 lab=qpr}
C {lab_pin.sym} 5420 990 0 0 {name=l149 lab=pfp}
C {lab_pin.sym} 5420 960 0 0 {name=l150 lab=VDD}
T {next P rise: B spans one whole period} 5440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 960 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 930 0 0 {name=l151 lab=pfp}
C {lab_pin.sym} 5680 960 0 0 {name=l152 lab=pr}
C {lab_pin.sym} 5720 990 0 0 {name=l153 lab=pfx}
C {lab_pin.sym} 5720 960 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 960 0 0 {name=MPF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 930 0 0 {name=l155 lab=pfx}
C {lab_pin.sym} 5980 960 0 0 {name=l156 lab=qpr}
C {lab_pin.sym} 6020 990 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 6020 960 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 960 0 0 {name=MPF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 930 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 6280 960 0 0 {name=l160 lab=pfx}
C {lab_pin.sym} 6320 990 0 0 {name=l161 lab=qpf}
C {lab_pin.sym} 6320 960 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 960 0 0 {name=MPF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 930 0 0 {name=l163 lab=qpf}
C {lab_pin.sym} 6580 960 0 0 {name=l164 lab=pr}
C {lab_pin.sym} 6620 990 0 0 {name=l165 lab=pfm}
C {lab_pin.sym} 6620 960 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 960 0 0 {name=MPF6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 930 0 0 {name=l167 lab=pfm}
C {lab_pin.sym} 6880 960 0 0 {name=l168 lab=pfx}
C {lab_pin.sym} 6920 990 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 6920 960 0 0 {name=l170 lab=VSS}
T {Pulse gates} -40 1170 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MQXPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l172 lab=qxr}
C {lab_pin.sym} 20 1310 0 0 {name=l173 lab=qx}
C {lab_pin.sym} 20 1280 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MQXPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 280 1280 0 0 {name=l176 lab=qxf}
C {lab_pin.sym} 320 1310 0 0 {name=l177 lab=qx}
C {lab_pin.sym} 320 1280 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=MQXNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l179 lab=qx}
C {lab_pin.sym} 580 1280 0 0 {name=l180 lab=qxr}
C {lab_pin.sym} 620 1310 0 0 {name=l181 lab=qxn}
C {lab_pin.sym} 620 1280 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=MQXNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l183 lab=qxn}
C {lab_pin.sym} 880 1280 0 0 {name=l184 lab=qxf}
C {lab_pin.sym} 920 1310 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 920 1280 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=MRPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 1180 1280 0 0 {name=l188 lab=qx}
C {lab_pin.sym} 1220 1310 0 0 {name=l189 lab=rp}
C {lab_pin.sym} 1220 1280 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=MRPN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l191 lab=rp}
C {lab_pin.sym} 1480 1280 0 0 {name=l192 lab=qx}
C {lab_pin.sym} 1520 1310 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 1520 1280 0 0 {name=l194 lab=VSS}
T {3 um / 1.5 um: keeps qx's load, with which A's two paths were balanced} 1240 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=MQPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1780 1280 0 0 {name=l196 lab=qpr}
C {lab_pin.sym} 1820 1310 0 0 {name=l197 lab=ppr}
C {lab_pin.sym} 1820 1280 0 0 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MQPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 0 {name=l199 lab=ppr}
C {lab_pin.sym} 2080 1280 0 0 {name=l200 lab=qpr}
C {lab_pin.sym} 2120 1310 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2120 1280 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1280 0 0 {name=MRXPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2380 1280 0 0 {name=l204 lab=qpf}
C {lab_pin.sym} 2420 1310 0 0 {name=l205 lab=rx}
C {lab_pin.sym} 2420 1280 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1280 0 0 {name=MRXPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1250 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 2680 1280 0 0 {name=l208 lab=EN}
C {lab_pin.sym} 2720 1310 0 0 {name=l209 lab=rx}
C {lab_pin.sym} 2720 1280 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1280 0 0 {name=MRXNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1250 0 0 {name=l211 lab=rx}
C {lab_pin.sym} 2980 1280 0 0 {name=l212 lab=qpf}
C {lab_pin.sym} 3020 1310 0 0 {name=l213 lab=rxn}
C {lab_pin.sym} 3020 1280 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1280 0 0 {name=MRXNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1250 0 0 {name=l215 lab=rxn}
C {lab_pin.sym} 3280 1280 0 0 {name=l216 lab=EN}
C {lab_pin.sym} 3320 1310 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 3320 1280 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1280 0 0 {name=MGAPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1250 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 3580 1280 0 0 {name=l220 lab=qxd}
C {lab_pin.sym} 3620 1310 0 0 {name=l221 lab=ab}
C {lab_pin.sym} 3620 1280 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1280 0 0 {name=MGAPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 1250 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 3880 1280 0 0 {name=l224 lab=qpr}
C {lab_pin.sym} 3920 1310 0 0 {name=l225 lab=ab}
C {lab_pin.sym} 3920 1280 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1280 0 0 {name=MGANA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 0 {name=l227 lab=ab}
C {lab_pin.sym} 4180 1280 0 0 {name=l228 lab=qxd}
C {lab_pin.sym} 4220 1310 0 0 {name=l229 lab=gan}
C {lab_pin.sym} 4220 1280 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1280 0 0 {name=MGANB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1250 0 0 {name=l231 lab=gan}
C {lab_pin.sym} 4480 1280 0 0 {name=l232 lab=qpr}
C {lab_pin.sym} 4520 1310 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 4520 1280 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1280 0 0 {name=MGBPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1250 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 4780 1280 0 0 {name=l236 lab=ppr}
C {lab_pin.sym} 4820 1310 0 0 {name=l237 lab=bb}
C {lab_pin.sym} 4820 1280 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1280 0 0 {name=MGBPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 1250 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 5080 1280 0 0 {name=l240 lab=qpf}
C {lab_pin.sym} 5120 1310 0 0 {name=l241 lab=bb}
C {lab_pin.sym} 5120 1280 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1280 0 0 {name=MGBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1250 0 0 {name=l243 lab=bb}
C {lab_pin.sym} 5380 1280 0 0 {name=l244 lab=ppr}
C {lab_pin.sym} 5420 1310 0 0 {name=l245 lab=gbn}
C {lab_pin.sym} 5420 1280 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1280 0 0 {name=MGBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 1250 0 0 {name=l247 lab=gbn}
C {lab_pin.sym} 5680 1280 0 0 {name=l248 lab=qpf}
C {lab_pin.sym} 5720 1310 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 5720 1280 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1280 0 0 {name=MOAP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1250 0 0 {name=l251 lab=ah}
C {lab_pin.sym} 5980 1280 0 0 {name=l252 lab=ab}
C {lab_pin.sym} 6020 1310 0 0 {name=l253 lab=a}
C {lab_pin.sym} 6020 1280 0 0 {name=l254 lab=VDD}
T {low resistance next to the 10 kohm filter} 6040 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1120 0 0 {name=MOAH l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1090 0 0 {name=l2001 lab=VDD}
C {lab_pin.sym} 5980 1120 0 0 {name=l2002 lab=pst}
C {lab_pin.sym} 6020 1150 0 0 {name=l2003 lab=ah}
C {lab_pin.sym} 6020 1120 0 0 {name=l2004 lab=VDD}
T {twice MOAP: the pair keeps A's rise} 6040 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1120 0 0 {name=MOAL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 1090 0 0 {name=l2005 lab=a}
C {lab_pin.sym} 6280 1120 0 0 {name=l2006 lab=pst}
C {lab_pin.sym} 6320 1150 0 0 {name=l2007 lab=VSS}
C {lab_pin.sym} 6320 1120 0 0 {name=l2008 lab=VSS}
T {A held low while PRESET is high, so FA does not charge before P} 6340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1280 0 0 {name=MOAN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 1250 0 0 {name=l255 lab=a}
C {lab_pin.sym} 6280 1280 0 0 {name=l256 lab=ab}
C {lab_pin.sym} 6320 1310 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 6320 1280 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 1280 0 0 {name=MOBP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 1250 0 0 {name=l259 lab=bh}
C {lab_pin.sym} 6580 1280 0 0 {name=l260 lab=bb}
C {lab_pin.sym} 6620 1310 0 0 {name=l261 lab=b}
C {lab_pin.sym} 6620 1280 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 1280 0 0 {name=MOBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 1250 0 0 {name=l263 lab=b}
C {lab_pin.sym} 6880 1280 0 0 {name=l264 lab=bb}
C {lab_pin.sym} 6920 1310 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 6920 1280 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 1120 0 0 {name=MOBH l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 1090 0 0 {name=l2009 lab=VDD}
C {lab_pin.sym} 6580 1120 0 0 {name=l2010 lab=VSS}
C {lab_pin.sym} 6620 1150 0 0 {name=l2011 lab=bh}
C {lab_pin.sym} 6620 1120 0 0 {name=l2012 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 1120 0 0 {name=MOBL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 1090 0 0 {name=l2013 lab=b}
C {lab_pin.sym} 6880 1120 0 0 {name=l2014 lab=VSS}
C {lab_pin.sym} 6920 1150 0 0 {name=l2015 lab=VSS}
C {lab_pin.sym} 6920 1120 0 0 {name=l2016 lab=VSS}
T {copies of MOAH and MOAL, always on and off: B's driver matches A's} 6940 1160 0 0 0.2 0.2 {}
T {Averaging filters} -40 1490 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RA1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l267 lab=a}
C {lab_pin.sym} 0 1630 0 0 {name=l268 lab=FA}
T {two 20 kohm units in parallel} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=RA2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l269 lab=a}
C {lab_pin.sym} 300 1630 0 0 {name=l270 lab=FA}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CA model=cap_cmim w=25.6u l=25.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l271 lab=FA}
C {lab_pin.sym} 600 1630 0 0 {name=l272 lab=VSS}
T {1 pF, 10 ns with 10 kohm} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RB1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l273 lab=b}
C {lab_pin.sym} 900 1630 0 0 {name=l274 lab=rb1}
T {3 : 1 divider weights B by 1/4: B spans one whole P period} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RB2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l275 lab=FB}
C {lab_pin.sym} 1200 1630 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CB model=cap_cmim w=20.9u l=20.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l277 lab=FB}
C {lab_pin.sym} 1500 1630 0 0 {name=l278 lab=VSS}
T {0.65 pF: 15 kohm of the divider gives the 10 ns of FA, so both start alike at release} 1540 1640 0 0 0.2 0.2 {}
T {data from pbd, clocked by sck} 1240 1960 0 0 0.2 0.2 {}
T {Quarter-period sampler} -40 1810 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 1180 1920 0 0 {name=l296 lab=pbd}
C {lab_pin.sym} 1220 1950 0 0 {name=l297 lab=sa}
C {lab_pin.sym} 1220 1920 0 0 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1920 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l299 lab=sa}
C {lab_pin.sym} 1480 1920 0 0 {name=l300 lab=sck}
C {lab_pin.sym} 1520 1950 0 0 {name=l301 lab=sx1}
C {lab_pin.sym} 1520 1920 0 0 {name=l302 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l303 lab=sx1}
C {lab_pin.sym} 1780 1920 0 0 {name=l304 lab=pbd}
C {lab_pin.sym} 1820 1950 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1820 1920 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1920 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 2080 1920 0 0 {name=l308 lab=sck}
C {lab_pin.sym} 2120 1950 0 0 {name=l309 lab=sx2}
C {lab_pin.sym} 2120 1920 0 0 {name=l310 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1920 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1890 0 0 {name=l311 lab=sx2}
C {lab_pin.sym} 2380 1920 0 0 {name=l312 lab=sx1}
C {lab_pin.sym} 2420 1950 0 0 {name=l313 lab=sb}
C {lab_pin.sym} 2420 1920 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1920 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1890 0 0 {name=l315 lab=sb}
C {lab_pin.sym} 2680 1920 0 0 {name=l316 lab=sck}
C {lab_pin.sym} 2720 1950 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2720 1920 0 0 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1920 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1890 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 2980 1920 0 0 {name=l320 lab=sx2}
C {lab_pin.sym} 3020 1950 0 0 {name=l321 lab=sq}
C {lab_pin.sym} 3020 1920 0 0 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1920 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1890 0 0 {name=l323 lab=sq}
C {lab_pin.sym} 3280 1920 0 0 {name=l324 lab=sck}
C {lab_pin.sym} 3320 1950 0 0 {name=l325 lab=sc2}
C {lab_pin.sym} 3320 1920 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1920 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1890 0 0 {name=l327 lab=sc2}
C {lab_pin.sym} 3580 1920 0 0 {name=l328 lab=sx2}
C {lab_pin.sym} 3620 1950 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 3620 1920 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1920 0 0 {name=MLDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 1890 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 3880 1920 0 0 {name=l332 lab=sq}
C {lab_pin.sym} 3920 1950 0 0 {name=l333 lab=LEAD}
C {lab_pin.sym} 3920 1920 0 0 {name=l334 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1920 0 0 {name=MLDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1890 0 0 {name=l335 lab=LEAD}
C {lab_pin.sym} 4180 1920 0 0 {name=l336 lab=sq}
C {lab_pin.sym} 4220 1950 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 4220 1920 0 0 {name=l338 lab=VSS}
T {P activity} -40 2130 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MBK1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l340 lab=BIT_CLK}
C {lab_pin.sym} 20 2270 0 0 {name=l341 lab=k1}
C {lab_pin.sym} 20 2240 0 0 {name=l342 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=MBK1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 0 {name=l343 lab=k1}
C {lab_pin.sym} 280 2240 0 0 {name=l344 lab=BIT_CLK}
C {lab_pin.sym} 320 2270 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 320 2240 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2240 0 0 {name=MBK2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 580 2240 0 0 {name=l348 lab=k1}
C {lab_pin.sym} 620 2270 0 0 {name=l349 lab=k2}
C {lab_pin.sym} 620 2240 0 0 {name=l350 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2240 0 0 {name=MBK2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2210 0 0 {name=l351 lab=k2}
C {lab_pin.sym} 880 2240 0 0 {name=l352 lab=k1}
C {lab_pin.sym} 920 2270 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 920 2240 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2240 0 0 {name=MAC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2210 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 1180 2240 0 0 {name=l356 lab=k2}
C {lab_pin.sym} 1220 2270 0 0 {name=l357 lab=acp}
C {lab_pin.sym} 1220 2240 0 0 {name=l358 lab=VDD}
T {cleared while BIT_CLK is high} 1240 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2240 0 0 {name=MAC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l359 lab=acp}
C {lab_pin.sym} 1480 2240 0 0 {name=l360 lab=pr}
C {lab_pin.sym} 1520 2270 0 0 {name=l361 lab=acx}
C {lab_pin.sym} 1520 2240 0 0 {name=l362 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2240 0 0 {name=MAC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 0 {name=l363 lab=acx}
C {lab_pin.sym} 1780 2240 0 0 {name=l364 lab=k2}
C {lab_pin.sym} 1820 2270 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 1820 2240 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2240 0 0 {name=MAC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 2080 2240 0 0 {name=l368 lab=acx}
C {lab_pin.sym} 2120 2270 0 0 {name=l369 lab=qac}
C {lab_pin.sym} 2120 2240 0 0 {name=l370 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2240 0 0 {name=MAC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2210 0 0 {name=l371 lab=qac}
C {lab_pin.sym} 2380 2240 0 0 {name=l372 lab=pr}
C {lab_pin.sym} 2420 2270 0 0 {name=l373 lab=acm}
C {lab_pin.sym} 2420 2240 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2240 0 0 {name=MAC6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2210 0 0 {name=l375 lab=acm}
C {lab_pin.sym} 2680 2240 0 0 {name=l376 lab=acx}
C {lab_pin.sym} 2720 2270 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 2720 2240 0 0 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2240 0 0 {name=MAOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2210 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 2980 2240 0 0 {name=l380 lab=qac}
C {lab_pin.sym} 3020 2270 0 0 {name=l381 lab=PACT}
C {lab_pin.sym} 3020 2240 0 0 {name=l382 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2240 0 0 {name=MAON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 2210 0 0 {name=l383 lab=PACT}
C {lab_pin.sym} 3280 2240 0 0 {name=l384 lab=qac}
C {lab_pin.sym} 3320 2270 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 3320 2240 0 0 {name=l386 lab=VSS}
T {Enable kick} -40 2450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=MKP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} -20 2560 0 0 {name=l388 lab=EN}
C {lab_pin.sym} 20 2590 0 0 {name=l389 lab=enb}
C {lab_pin.sym} 20 2560 0 0 {name=l390 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2530 0 0 {name=l391 lab=enb}
C {lab_pin.sym} 280 2560 0 0 {name=l392 lab=EN}
C {lab_pin.sym} 320 2590 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 320 2560 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 2560 0 0 {name=CEK model=cap_cmim w=28.2u l=28.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2530 0 0 {name=l395 lab=enb}
C {lab_pin.sym} 600 2590 0 0 {name=l396 lab=IREF}
T {1.2 pF kicks IREF to its diode voltage at enable} 640 2600 0 0 0.2 0.2 {}
T {VCTL end detector} -40 2770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MR0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l397 lab=VDD}
C {lab_pin.sym} -20 2880 0 0 {name=l398 lab=IREF}
C {lab_pin.sym} 20 2910 0 0 {name=l399 lab=IREF}
C {lab_pin.sym} 20 2880 0 0 {name=l400 lab=VDD}
T {IREF diode, 10 uA} 40 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=MRL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2850 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 280 2880 0 0 {name=l402 lab=IREF}
C {lab_pin.sym} 320 2910 0 0 {name=l403 lab=lo}
C {lab_pin.sym} 320 2880 0 0 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2880 0 0 {name=MNL l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=l405 lab=lo}
C {lab_pin.sym} 580 2880 0 0 {name=l406 lab=VCTL}
C {lab_pin.sym} 620 2910 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 620 2880 0 0 {name=l408 lab=VSS}
T {trips at the low end, 4 uA in the line control device} 640 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2880 0 0 {name=MRH l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2850 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 880 2880 0 0 {name=l410 lab=IREF}
C {lab_pin.sym} 920 2910 0 0 {name=l411 lab=hi}
C {lab_pin.sym} 920 2880 0 0 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=MNH l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=l413 lab=hi}
C {lab_pin.sym} 1180 2880 0 0 {name=l414 lab=VCTL}
C {lab_pin.sym} 1220 2910 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 1220 2880 0 0 {name=l416 lab=VSS}
T {trips at the high end, 40 uA in the line control device} 1240 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2880 0 0 {name=MLOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 0 {name=l417 lab=VDD}
C {lab_pin.sym} 1480 2880 0 0 {name=l418 lab=lo}
C {lab_pin.sym} 1520 2910 0 0 {name=l419 lab=lob}
C {lab_pin.sym} 1520 2880 0 0 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2880 0 0 {name=MLON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=l421 lab=lob}
C {lab_pin.sym} 1780 2880 0 0 {name=l422 lab=lo}
C {lab_pin.sym} 1820 2910 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 1820 2880 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2880 0 0 {name=MVEPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2850 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 2080 2880 0 0 {name=l426 lab=lob}
C {lab_pin.sym} 2120 2910 0 0 {name=l427 lab=VEND}
C {lab_pin.sym} 2120 2880 0 0 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2880 0 0 {name=MVEPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2850 0 0 {name=l429 lab=VDD}
C {lab_pin.sym} 2380 2880 0 0 {name=l430 lab=hi}
C {lab_pin.sym} 2420 2910 0 0 {name=l431 lab=VEND}
C {lab_pin.sym} 2420 2880 0 0 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2880 0 0 {name=MVENA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2850 0 0 {name=l433 lab=VEND}
C {lab_pin.sym} 2680 2880 0 0 {name=l434 lab=lob}
C {lab_pin.sym} 2720 2910 0 0 {name=l435 lab=ven}
C {lab_pin.sym} 2720 2880 0 0 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2880 0 0 {name=MVENB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2850 0 0 {name=l437 lab=ven}
C {lab_pin.sym} 2980 2880 0 0 {name=l438 lab=hi}
C {lab_pin.sym} 3020 2910 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 3020 2880 0 0 {name=l440 lab=VSS}
T {VCTL preset} -40 3090 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MRP l=1u w=58u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l441 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l442 lab=IREF}
C {lab_pin.sym} 20 3230 0 0 {name=l443 lab=vr}
C {lab_pin.sym} 20 3200 0 0 {name=l444 lab=VDD}
T {29 copies of MR0, 290 uA: VCTL reaches its preset within 10 ns of enable} 40 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MRS l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l445 lab=vr}
C {lab_pin.sym} 280 3200 0 0 {name=l446 lab=psb}
C {lab_pin.sym} 320 3230 0 0 {name=l447 lab=vp}
C {lab_pin.sym} 320 3200 0 0 {name=l448 lab=VDD}
T {preset current flows only while PRESET is high} 340 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MNP l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l449 lab=vp}
C {lab_pin.sym} 580 3200 0 0 {name=l450 lab=vp}
C {lab_pin.sym} 620 3230 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} 620 3200 0 0 {name=l452 lab=VSS}
T {20 copies of the line's MFC at 14.5 uA each, the current that puts the delay halfway between the two end currents} 640 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=MPSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l453 lab=VDD}
C {lab_pin.sym} 880 3200 0 0 {name=l454 lab=PRESET}
C {lab_pin.sym} 920 3230 0 0 {name=l455 lab=psb}
C {lab_pin.sym} 920 3200 0 0 {name=l456 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MPSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l457 lab=psb}
C {lab_pin.sym} 1180 3200 0 0 {name=l458 lab=PRESET}
C {lab_pin.sym} 1220 3230 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 1220 3200 0 0 {name=l460 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MPS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l461 lab=vp}
C {lab_pin.sym} 1480 3200 0 0 {name=l462 lab=psb}
C {lab_pin.sym} 1520 3230 0 0 {name=l463 lab=VCTL}
C {lab_pin.sym} 1520 3200 0 0 {name=l464 lab=vp}
T {own well at vp: no body effect at mid-rail} 1540 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=MPN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l465 lab=VCTL}
C {lab_pin.sym} 1780 3200 0 0 {name=l466 lab=pst}
C {lab_pin.sym} 1820 3230 0 0 {name=l467 lab=vp}
C {lab_pin.sym} 1820 3200 0 0 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3200 0 0 {name=MQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 0 {name=l469 lab=VDD}
C {lab_pin.sym} 2080 3200 0 0 {name=l470 lab=psb}
C {lab_pin.sym} 2120 3230 0 0 {name=l471 lab=pst}
C {lab_pin.sym} 2120 3200 0 0 {name=l472 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 0 {name=l473 lab=pst}
C {lab_pin.sym} 2380 3200 0 0 {name=l474 lab=psb}
C {lab_pin.sym} 2420 3230 0 0 {name=l475 lab=VSS}
C {lab_pin.sym} 2420 3200 0 0 {name=l476 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3200 0 0 {name=MEQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3170 0 0 {name=l477 lab=FA}
C {lab_pin.sym} 2680 3200 0 0 {name=l478 lab=pst}
C {lab_pin.sym} 2720 3230 0 0 {name=l479 lab=FB}
C {lab_pin.sym} 2720 3200 0 0 {name=l480 lab=VSS}
T {equal inputs while VCTL is preset} 2740 3240 0 0 0.2 0.2 {}
T {Arming delay: P reaches its flip-flops, and X the A gate, through equal chains, so that the
P flip-flop is armed by X well before the P edge that ends A (no dead zone near L = 0)} -40 2500 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MEP1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l901 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l902 lab=pb}
C {lab_pin.sym} 20 2670 0 0 {name=l903 lab=e1}
C {lab_pin.sym} 20 2640 0 0 {name=l904 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2640 0 0 {name=MEP1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2610 0 0 {name=l905 lab=e1}
C {lab_pin.sym} 280 2640 0 0 {name=l906 lab=pb}
C {lab_pin.sym} 320 2670 0 0 {name=l907 lab=VSS}
C {lab_pin.sym} 320 2640 0 0 {name=l908 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2960 0 0 {name=MEX1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l909 lab=VDD}
C {lab_pin.sym} -20 2960 0 0 {name=l910 lab=qx}
C {lab_pin.sym} 20 2990 0 0 {name=l911 lab=f1}
C {lab_pin.sym} 20 2960 0 0 {name=l912 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2960 0 0 {name=MEX1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2930 0 0 {name=l913 lab=f1}
C {lab_pin.sym} 280 2960 0 0 {name=l914 lab=qx}
C {lab_pin.sym} 320 2990 0 0 {name=l915 lab=VSS}
C {lab_pin.sym} 320 2960 0 0 {name=l916 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2640 0 0 {name=MEP2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l917 lab=VDD}
C {lab_pin.sym} 580 2640 0 0 {name=l918 lab=e1}
C {lab_pin.sym} 620 2670 0 0 {name=l919 lab=e2}
C {lab_pin.sym} 620 2640 0 0 {name=l920 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2640 0 0 {name=MEP2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2610 0 0 {name=l921 lab=e2}
C {lab_pin.sym} 880 2640 0 0 {name=l922 lab=e1}
C {lab_pin.sym} 920 2670 0 0 {name=l923 lab=VSS}
C {lab_pin.sym} 920 2640 0 0 {name=l924 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2960 0 0 {name=MEX2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2930 0 0 {name=l925 lab=VDD}
C {lab_pin.sym} 580 2960 0 0 {name=l926 lab=f1}
C {lab_pin.sym} 620 2990 0 0 {name=l927 lab=f2}
C {lab_pin.sym} 620 2960 0 0 {name=l928 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2960 0 0 {name=MEX2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2930 0 0 {name=l929 lab=f2}
C {lab_pin.sym} 880 2960 0 0 {name=l930 lab=f1}
C {lab_pin.sym} 920 2990 0 0 {name=l931 lab=VSS}
C {lab_pin.sym} 920 2960 0 0 {name=l932 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2640 0 0 {name=MEP3P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 0 {name=l933 lab=VDD}
C {lab_pin.sym} 1180 2640 0 0 {name=l934 lab=e2}
C {lab_pin.sym} 1220 2670 0 0 {name=l935 lab=e3}
C {lab_pin.sym} 1220 2640 0 0 {name=l936 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2640 0 0 {name=MEP3N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2610 0 0 {name=l937 lab=e3}
C {lab_pin.sym} 1480 2640 0 0 {name=l938 lab=e2}
C {lab_pin.sym} 1520 2670 0 0 {name=l939 lab=VSS}
C {lab_pin.sym} 1520 2640 0 0 {name=l940 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2960 0 0 {name=MEX3P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2930 0 0 {name=l941 lab=VDD}
C {lab_pin.sym} 1180 2960 0 0 {name=l942 lab=f2}
C {lab_pin.sym} 1220 2990 0 0 {name=l943 lab=f3}
C {lab_pin.sym} 1220 2960 0 0 {name=l944 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2960 0 0 {name=MEX3N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2930 0 0 {name=l945 lab=f3}
C {lab_pin.sym} 1480 2960 0 0 {name=l946 lab=f2}
C {lab_pin.sym} 1520 2990 0 0 {name=l947 lab=VSS}
C {lab_pin.sym} 1520 2960 0 0 {name=l948 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2640 0 0 {name=MEP4P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 0 {name=l949 lab=VDD}
C {lab_pin.sym} 1780 2640 0 0 {name=l950 lab=e3}
C {lab_pin.sym} 1820 2670 0 0 {name=l951 lab=pbd}
C {lab_pin.sym} 1820 2640 0 0 {name=l952 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2640 0 0 {name=MEP4N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2610 0 0 {name=l953 lab=pbd}
C {lab_pin.sym} 2080 2640 0 0 {name=l954 lab=e3}
C {lab_pin.sym} 2120 2670 0 0 {name=l955 lab=VSS}
C {lab_pin.sym} 2120 2640 0 0 {name=l956 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2960 0 0 {name=MEX4P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2930 0 0 {name=l957 lab=VDD}
C {lab_pin.sym} 1780 2960 0 0 {name=l958 lab=f3}
C {lab_pin.sym} 1820 2990 0 0 {name=l959 lab=qxd}
C {lab_pin.sym} 1820 2960 0 0 {name=l960 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2960 0 0 {name=MEX4N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2930 0 0 {name=l961 lab=qxd}
C {lab_pin.sym} 2080 2960 0 0 {name=l962 lab=f3}
C {lab_pin.sym} 2120 2990 0 0 {name=l963 lab=VSS}
C {lab_pin.sym} 2120 2960 0 0 {name=l964 lab=VSS}
T {L = 0.25 um: about 60 ps a stage, 250 ps in all, the same on both chains} 2400 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 3340 0 0 {name=RB1B w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 3310 0 0 {name=l985 lab=rb1}
C {lab_pin.sym} 2700 3370 0 0 {name=l986 lab=rb2}
C {sg13g2_pr/rppd.sym} 3000 3340 0 0 {name=RB1C w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3310 0 0 {name=l987 lab=rb2}
C {lab_pin.sym} 3000 3370 0 0 {name=l988 lab=FB}
T {second and third units of the 3 : 1 divider} 2700 3400 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=IREF}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=DRIVE}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=X}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=PRESET}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=VCTL}
C {opin.sym} -300 -240 0 0 {name=p9 lab=FA}
C {opin.sym} -300 -220 0 0 {name=p10 lab=FB}
C {opin.sym} -300 -200 0 0 {name=p11 lab=LEAD}
C {opin.sym} -300 -180 0 0 {name=p12 lab=PACT}
C {opin.sym} -300 -160 0 0 {name=p13 lab=VEND}
C {ipin.sym} -300 -140 0 0 {name=p14 lab=BIT_CLK}
