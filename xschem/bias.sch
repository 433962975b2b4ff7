v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -310 0 0 {name=p4 lab=IBINT}
C {opin.sym} -400 -280 0 0 {name=p5 lab=IBCDS}
C {opin.sym} -400 -250 0 0 {name=p6 lab=IBRAMP}
C {opin.sym} -400 -220 0 0 {name=p7 lab=IBCMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNC0 w=24u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {cascode diode, sets the mirror vds} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN0_0 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=x0}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=x0}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {2.5 ua unit, long for matching} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN0_1 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=x0}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=x0}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN0_2 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=x0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=x0}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN0_3 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=x0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=x0}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNC1 w=24u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=gp}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=y1}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
T {copies the input cascode} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MN1_0 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 lab=y1}
C {lab_pin.sym} 380 260 0 0 {name=l26 lab=x0}
C {lab_pin.sym} 420 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l28 lab=VSS}
T {same units as the input} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MN1_1 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=y1}
C {lab_pin.sym} 780 260 0 0 {name=l30 lab=x0}
C {lab_pin.sym} 820 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MN1_2 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 1180 260 0 0 {name=l34 lab=x0}
C {lab_pin.sym} 1220 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MN1_3 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l37 lab=y1}
C {lab_pin.sym} 1580 260 0 0 {name=l38 lab=x0}
C {lab_pin.sym} 1620 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN2 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=gc}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=x0}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {one unit for the cascode bias} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MPB w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 380 520 0 0 {name=l46 lab=gc}
C {lab_pin.sym} 420 550 0 1 {name=l47 lab=gc}
C {lab_pin.sym} 420 520 0 1 {name=l48 lab=AVDD}
T {long, holds the mirror 0.7 v off its rail} 440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MPC0 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l49 lab=z0}
C {lab_pin.sym} 780 520 0 0 {name=l50 lab=gc}
C {lab_pin.sym} 820 550 0 1 {name=l51 lab=gp}
C {lab_pin.sym} 820 520 0 1 {name=l52 lab=AVDD}
T {cascode, gm/id 12} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MP0_0 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 1180 520 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 1220 550 0 1 {name=l55 lab=z0}
C {lab_pin.sym} 1220 520 0 1 {name=l56 lab=AVDD}
T {2.5 ua unit, long for matching} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MP0_1 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1580 520 0 0 {name=l58 lab=gp}
C {lab_pin.sym} 1620 550 0 1 {name=l59 lab=z0}
C {lab_pin.sym} 1620 520 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP0_2 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=z0}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=MP0_3 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 380 780 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 420 810 0 1 {name=l67 lab=z0}
C {lab_pin.sym} 420 780 0 1 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MPCINT w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l69 lab=zint}
C {lab_pin.sym} 780 780 0 0 {name=l70 lab=gc}
C {lab_pin.sym} 820 810 0 1 {name=l71 lab=IBINT}
C {lab_pin.sym} 820 780 0 1 {name=l72 lab=AVDD}
T {same as the input cascode} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MPINT_0 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} 1180 780 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 1220 810 0 1 {name=l75 lab=zint}
C {lab_pin.sym} 1220 780 0 1 {name=l76 lab=AVDD}
T {four units, 10 ua} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MPINT_1 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 1580 780 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 1620 810 0 1 {name=l79 lab=zint}
C {lab_pin.sym} 1620 780 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPINT_2 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=zint}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=MPINT_3 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 380 1040 0 0 {name=l86 lab=gp}
C {lab_pin.sym} 420 1070 0 1 {name=l87 lab=zint}
C {lab_pin.sym} 420 1040 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=MPCCDS w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l89 lab=zcds}
C {lab_pin.sym} 780 1040 0 0 {name=l90 lab=gc}
C {lab_pin.sym} 820 1070 0 1 {name=l91 lab=IBCDS}
C {lab_pin.sym} 820 1040 0 1 {name=l92 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MPCDS_0 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l93 lab=AVDD}
C {lab_pin.sym} 1180 1040 0 0 {name=l94 lab=gp}
C {lab_pin.sym} 1220 1070 0 1 {name=l95 lab=zcds}
C {lab_pin.sym} 1220 1040 0 1 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MPCDS_1 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l97 lab=AVDD}
C {lab_pin.sym} 1580 1040 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 1620 1070 0 1 {name=l99 lab=zcds}
C {lab_pin.sym} 1620 1040 0 1 {name=l100 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPCDS_2 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} -20 1300 0 0 {name=l102 lab=gp}
C {lab_pin.sym} 20 1330 0 1 {name=l103 lab=zcds}
C {lab_pin.sym} 20 1300 0 1 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MPCDS_3 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l105 lab=AVDD}
C {lab_pin.sym} 380 1300 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 420 1330 0 1 {name=l107 lab=zcds}
C {lab_pin.sym} 420 1300 0 1 {name=l108 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MNCRAMP w=24u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l109 lab=IBRAMP}
C {lab_pin.sym} 780 1300 0 0 {name=l110 lab=IBIAS}
C {lab_pin.sym} 820 1330 0 1 {name=l111 lab=yramp}
C {lab_pin.sym} 820 1300 0 1 {name=l112 lab=VSS}
T {sinks from the ramp's pmos diode, copies the input cascode} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MNRAMP_0 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l113 lab=yramp}
C {lab_pin.sym} 1180 1300 0 0 {name=l114 lab=x0}
C {lab_pin.sym} 1220 1330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l116 lab=VSS}
T {four input units, 10 ua} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MNRAMP_1 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l117 lab=yramp}
C {lab_pin.sym} 1580 1300 0 0 {name=l118 lab=x0}
C {lab_pin.sym} 1620 1330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNRAMP_2 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=yramp}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=x0}
C {lab_pin.sym} 20 1590 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MNRAMP_3 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l125 lab=yramp}
C {lab_pin.sym} 380 1560 0 0 {name=l126 lab=x0}
C {lab_pin.sym} 420 1590 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MPCCMP w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l129 lab=zcmp}
C {lab_pin.sym} 780 1560 0 0 {name=l130 lab=gc}
C {lab_pin.sym} 820 1590 0 1 {name=l131 lab=IBCMP}
C {lab_pin.sym} 820 1560 0 1 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MPCMP_0 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l133 lab=AVDD}
C {lab_pin.sym} 1180 1560 0 0 {name=l134 lab=gp}
C {lab_pin.sym} 1220 1590 0 1 {name=l135 lab=zcmp}
C {lab_pin.sym} 1220 1560 0 1 {name=l136 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=MPCMP_1 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l137 lab=AVDD}
C {lab_pin.sym} 1580 1560 0 0 {name=l138 lab=gp}
C {lab_pin.sym} 1620 1590 0 1 {name=l139 lab=zcmp}
C {lab_pin.sym} 1620 1560 0 1 {name=l140 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MPCMP_2 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l141 lab=AVDD}
C {lab_pin.sym} -20 1820 0 0 {name=l142 lab=gp}
C {lab_pin.sym} 20 1850 0 1 {name=l143 lab=zcmp}
C {lab_pin.sym} 20 1820 0 1 {name=l144 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1820 0 0 {name=MPCMP_3 w=8u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l145 lab=AVDD}
C {lab_pin.sym} 380 1820 0 0 {name=l146 lab=gp}
C {lab_pin.sym} 420 1850 0 1 {name=l147 lab=zcmp}
C {lab_pin.sym} 420 1820 0 1 {name=l148 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 800 1820 0 0 {name=CWIBINT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l149 lab=IBINT}
C {lab_pin.sym} 800 1850 0 1 {name=l150 lab=VSS}
T {route to the block} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1820 0 0 {name=CWIBCDS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 1 {name=l151 lab=IBCDS}
C {lab_pin.sym} 1200 1850 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1820 0 0 {name=CWIBRAMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 1 {name=l153 lab=IBRAMP}
C {lab_pin.sym} 1600 1850 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CWIBCMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l155 lab=IBCMP}
C {lab_pin.sym} 0 2110 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2080 0 0 {name=CWgp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 2050 0 1 {name=l157 lab=gp}
C {lab_pin.sym} 400 2110 0 1 {name=l158 lab=VSS}
T {wire} 440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2080 0 0 {name=CWx0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l159 lab=x0}
C {lab_pin.sym} 800 2110 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2080 0 0 {name=CWgc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 1 {name=l161 lab=gc}
C {lab_pin.sym} 1200 2110 0 1 {name=l162 lab=VSS}
