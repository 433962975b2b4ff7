v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -540 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=RRST}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=RRSTB}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VRAMP0}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=GB}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=IB}
T {10 ua x 21 k lifts the cascode gates, unit vsd about 0.3 v} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MCI l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l3 lab=DIN}
C {lab_pin.sym} 300 0 0 0 {name=l4 lab=IB}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=GB}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=AVDD}
T {input cascode, 32 x mco at 32 x its current} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MI0 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=GB}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=DIN}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=AVDD}
T {32 input units of 312.5 na, 36 um2 at gm/id 6.5 for 0.52 % sigma of the ratio} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MI1 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=AVDD}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=GB}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=DIN}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MI2 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=AVDD}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=GB}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=DIN}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MI3 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=GB}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=DIN}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MI4 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=GB}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=DIN}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 220 0 0 {name=MI5 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 300 220 0 0 {name=l28 lab=GB}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=DIN}
C {lab_pin.sym} 340 220 0 1 {name=l30 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 220 0 0 {name=MI6 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=GB}
C {lab_pin.sym} 660 250 0 1 {name=l33 lab=DIN}
C {lab_pin.sym} 660 220 0 1 {name=l34 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 220 0 0 {name=MI7 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l35 lab=AVDD}
C {lab_pin.sym} 940 220 0 0 {name=l36 lab=GB}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=DIN}
C {lab_pin.sym} 980 220 0 1 {name=l38 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 220 0 0 {name=MI8 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 1260 220 0 0 {name=l40 lab=GB}
C {lab_pin.sym} 1300 250 0 1 {name=l41 lab=DIN}
C {lab_pin.sym} 1300 220 0 1 {name=l42 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 220 0 0 {name=MI9 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 1580 220 0 0 {name=l44 lab=GB}
C {lab_pin.sym} 1620 250 0 1 {name=l45 lab=DIN}
C {lab_pin.sym} 1620 220 0 1 {name=l46 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MI10 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=GB}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=DIN}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 440 0 0 {name=MI11 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 300 440 0 0 {name=l52 lab=GB}
C {lab_pin.sym} 340 470 0 1 {name=l53 lab=DIN}
C {lab_pin.sym} 340 440 0 1 {name=l54 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 440 0 0 {name=MI12 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 620 440 0 0 {name=l56 lab=GB}
C {lab_pin.sym} 660 470 0 1 {name=l57 lab=DIN}
C {lab_pin.sym} 660 440 0 1 {name=l58 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 440 0 0 {name=MI13 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 940 440 0 0 {name=l60 lab=GB}
C {lab_pin.sym} 980 470 0 1 {name=l61 lab=DIN}
C {lab_pin.sym} 980 440 0 1 {name=l62 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 440 0 0 {name=MI14 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 1260 440 0 0 {name=l64 lab=GB}
C {lab_pin.sym} 1300 470 0 1 {name=l65 lab=DIN}
C {lab_pin.sym} 1300 440 0 1 {name=l66 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 440 0 0 {name=MI15 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 1580 440 0 0 {name=l68 lab=GB}
C {lab_pin.sym} 1620 470 0 1 {name=l69 lab=DIN}
C {lab_pin.sym} 1620 440 0 1 {name=l70 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MI16 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=GB}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=DIN}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 660 0 0 {name=MI17 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l75 lab=AVDD}
C {lab_pin.sym} 300 660 0 0 {name=l76 lab=GB}
C {lab_pin.sym} 340 690 0 1 {name=l77 lab=DIN}
C {lab_pin.sym} 340 660 0 1 {name=l78 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 660 0 0 {name=MI18 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l79 lab=AVDD}
C {lab_pin.sym} 620 660 0 0 {name=l80 lab=GB}
C {lab_pin.sym} 660 690 0 1 {name=l81 lab=DIN}
C {lab_pin.sym} 660 660 0 1 {name=l82 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=MI19 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l83 lab=AVDD}
C {lab_pin.sym} 940 660 0 0 {name=l84 lab=GB}
C {lab_pin.sym} 980 690 0 1 {name=l85 lab=DIN}
C {lab_pin.sym} 980 660 0 1 {name=l86 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 660 0 0 {name=MI20 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l87 lab=AVDD}
C {lab_pin.sym} 1260 660 0 0 {name=l88 lab=GB}
C {lab_pin.sym} 1300 690 0 1 {name=l89 lab=DIN}
C {lab_pin.sym} 1300 660 0 1 {name=l90 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 660 0 0 {name=MI21 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=AVDD}
C {lab_pin.sym} 1580 660 0 0 {name=l92 lab=GB}
C {lab_pin.sym} 1620 690 0 1 {name=l93 lab=DIN}
C {lab_pin.sym} 1620 660 0 1 {name=l94 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MI22 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l95 lab=AVDD}
C {lab_pin.sym} -20 880 0 0 {name=l96 lab=GB}
C {lab_pin.sym} 20 910 0 1 {name=l97 lab=DIN}
C {lab_pin.sym} 20 880 0 1 {name=l98 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 880 0 0 {name=MI23 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l99 lab=AVDD}
C {lab_pin.sym} 300 880 0 0 {name=l100 lab=GB}
C {lab_pin.sym} 340 910 0 1 {name=l101 lab=DIN}
C {lab_pin.sym} 340 880 0 1 {name=l102 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 880 0 0 {name=MI24 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l103 lab=AVDD}
C {lab_pin.sym} 620 880 0 0 {name=l104 lab=GB}
C {lab_pin.sym} 660 910 0 1 {name=l105 lab=DIN}
C {lab_pin.sym} 660 880 0 1 {name=l106 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 880 0 0 {name=MI25 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l107 lab=AVDD}
C {lab_pin.sym} 940 880 0 0 {name=l108 lab=GB}
C {lab_pin.sym} 980 910 0 1 {name=l109 lab=DIN}
C {lab_pin.sym} 980 880 0 1 {name=l110 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 880 0 0 {name=MI26 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l111 lab=AVDD}
C {lab_pin.sym} 1260 880 0 0 {name=l112 lab=GB}
C {lab_pin.sym} 1300 910 0 1 {name=l113 lab=DIN}
C {lab_pin.sym} 1300 880 0 1 {name=l114 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 880 0 0 {name=MI27 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l115 lab=AVDD}
C {lab_pin.sym} 1580 880 0 0 {name=l116 lab=GB}
C {lab_pin.sym} 1620 910 0 1 {name=l117 lab=DIN}
C {lab_pin.sym} 1620 880 0 1 {name=l118 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MI28 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} -20 1100 0 0 {name=l120 lab=GB}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=DIN}
C {lab_pin.sym} 20 1100 0 1 {name=l122 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1100 0 0 {name=MI29 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l123 lab=AVDD}
C {lab_pin.sym} 300 1100 0 0 {name=l124 lab=GB}
C {lab_pin.sym} 340 1130 0 1 {name=l125 lab=DIN}
C {lab_pin.sym} 340 1100 0 1 {name=l126 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1100 0 0 {name=MI30 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l127 lab=AVDD}
C {lab_pin.sym} 620 1100 0 0 {name=l128 lab=GB}
C {lab_pin.sym} 660 1130 0 1 {name=l129 lab=DIN}
C {lab_pin.sym} 660 1100 0 1 {name=l130 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1100 0 0 {name=MI31 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l131 lab=AVDD}
C {lab_pin.sym} 940 1100 0 0 {name=l132 lab=GB}
C {lab_pin.sym} 980 1130 0 1 {name=l133 lab=DIN}
C {lab_pin.sym} 980 1100 0 1 {name=l134 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1100 0 0 {name=MO l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l135 lab=AVDD}
C {lab_pin.sym} 1260 1100 0 0 {name=l136 lab=GB}
C {lab_pin.sym} 1300 1130 0 1 {name=l137 lab=DOUT}
C {lab_pin.sym} 1300 1100 0 1 {name=l138 lab=AVDD}
T {output unit} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1100 0 0 {name=MCO l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l139 lab=DOUT}
C {lab_pin.sym} 1580 1100 0 0 {name=l140 lab=IB}
C {lab_pin.sym} 1620 1130 0 1 {name=l141 lab=OUT}
C {lab_pin.sym} 1620 1100 0 1 {name=l142 lab=AVDD}
T {output cascode, gm/id 15, vdsat 0.13 v, out in saturation to 2.7 v at ss_cold} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MSR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l143 lab=OUT}
C {lab_pin.sym} -20 1320 0 0 {name=l144 lab=RRST}
C {lab_pin.sym} 20 1350 0 1 {name=l145 lab=VRAMP0}
C {lab_pin.sym} 20 1320 0 1 {name=l146 lab=VSS}
T {reset switch, small for little injection} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1320 0 0 {name=MBU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l147 lab=BP}
C {lab_pin.sym} 300 1320 0 0 {name=l148 lab=RRST}
C {lab_pin.sym} 340 1350 0 1 {name=l149 lab=VRAMP0}
C {lab_pin.sym} 340 1320 0 1 {name=l150 lab=VSS}
T {holds the step plate at vramp0 in reset} 360 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1320 0 0 {name=MBD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l151 lab=BP}
C {lab_pin.sym} 620 1320 0 0 {name=l152 lab=RRSTB}
C {lab_pin.sym} 660 1350 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 660 1320 0 1 {name=l154 lab=VSS}
T {weak, so the plate falls after msr has opened} 680 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1320 0 0 {name=CS model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1290 0 1 {name=l155 lab=OUT}
C {lab_pin.sym} 960 1350 0 1 {name=l156 lab=BP}
T {step unit, its plate falls by vramp0 at release: 0.65 v x 0.311 p / 4.0 p = 50 mv} 1000 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1320 0 0 {name=CR0 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l157 lab=OUT}
C {lab_pin.sym} 1280 1350 0 1 {name=l158 lab=VSS}
T {cramp, 12 units of 0.311 pf with cs, 3.74 pf net of 0.26 pf of comparator, switch and wiring} 1320 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1320 0 0 {name=CR1 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 1 {name=l159 lab=OUT}
C {lab_pin.sym} 1600 1350 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=CR2 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l161 lab=OUT}
C {lab_pin.sym} 0 1570 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1540 0 0 {name=CR3 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l163 lab=OUT}
C {lab_pin.sym} 320 1570 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1540 0 0 {name=CR4 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l165 lab=OUT}
C {lab_pin.sym} 640 1570 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1540 0 0 {name=CR5 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1510 0 1 {name=l167 lab=OUT}
C {lab_pin.sym} 960 1570 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1540 0 0 {name=CR6 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l169 lab=OUT}
C {lab_pin.sym} 1280 1570 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1540 0 0 {name=CR7 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1510 0 1 {name=l171 lab=OUT}
C {lab_pin.sym} 1600 1570 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CR8 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l173 lab=OUT}
C {lab_pin.sym} 0 1790 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1760 0 0 {name=CR9 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l175 lab=OUT}
C {lab_pin.sym} 320 1790 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1760 0 0 {name=CR10 model=cap_cmim w=14.35e-6 l=14.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1730 0 1 {name=l177 lab=OUT}
C {lab_pin.sym} 640 1790 0 1 {name=l178 lab=VSS}
