v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=IN}
C {opin.sym} -400 90 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 120 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 150 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 180 0 0 {name=p7 lab=RSTB}
C {ipin.sym} -400 210 0 0 {name=p8 lab=LPF0}
C {ipin.sym} -400 240 0 0 {name=p9 lab=LPF0B}
C {ipin.sym} -400 270 0 0 {name=p10 lab=LPF1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=LPF1B}
C {ipin.sym} -400 330 0 0 {name=p12 lab=LPFT0}
C {ipin.sym} -400 360 0 0 {name=p13 lab=LPFT0B}
C {ipin.sym} -400 390 0 0 {name=p14 lab=LPFT1}
C {ipin.sym} -400 420 0 0 {name=p15 lab=LPFT1B}
C {ipin.sym} -400 450 0 0 {name=p16 lab=LPFT2}
C {ipin.sym} -400 480 0 0 {name=p17 lab=LPFT2B}
T {rc low-pass} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=167.52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=NA}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=P1}
T {8 of the 12 parts at code 100, with R2} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2 w=0.5u l=167.52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=P1}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=P2}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RT4 w=0.5u l=167.52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=P2}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=P3}
T {4 parts, in at LPFT2} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RT2 w=0.5u l=83.76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=P3}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=P4}
T {2 parts, in at LPFT1} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RT1 w=0.5u l=41.88u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 lab=P4}
C {lab_pin.sym} 1680 30 0 1 {name=l10 lab=OUT}
T {a part of 41.88 um so that tt lands on 0.8 us} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CLPF model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 2100 30 0 1 {name=l12 lab=VSS}
T {1 pF, the cds input adds 2 pF} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 2520 30 0 1 {name=l14 lab=VSS}
T {OUT routing} 2580 40 0 0 0.2 0.2 {}
T {A code step is one part of 8.3 %, so the eight codes span 8 to 15 parts (-33 to +25 %). The kit's wcs and bcs passives move R C by about +23 and -20 %.} 0 90 0 0 0.2 0.2 {}
T {2.0 us, in at LPF1} 0 170 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RB1 w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 0 290 0 1 {name=l16 lab=B1}
T {cut in the parts of the 0.8 us string, so that one code scales every setting} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RB2 w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=B1}
C {lab_pin.sym} 420 290 0 1 {name=l18 lab=B2}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=RB3 w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 230 0 1 {name=l19 lab=B2}
C {lab_pin.sym} 840 290 0 1 {name=l20 lab=B3}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RB4 w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 230 0 1 {name=l21 lab=B3}
C {lab_pin.sym} 1260 290 0 1 {name=l22 lab=B4}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=RBT4A w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 1 {name=l23 lab=B4}
C {lab_pin.sym} 1680 290 0 1 {name=l24 lab=B5}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=RBT4B w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l25 lab=B5}
C {lab_pin.sym} 2100 290 0 1 {name=l26 lab=B6}
C {sg13g2_pr/rppd.sym} 2520 260 0 0 {name=RBT2 w=0.5u l=197.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 230 0 1 {name=l27 lab=B6}
C {lab_pin.sym} 2520 290 0 1 {name=l28 lab=B7}
C {sg13g2_pr/rppd.sym} 2940 260 0 0 {name=RBT1 w=0.5u l=98.57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 230 0 1 {name=l29 lab=B7}
C {lab_pin.sym} 2940 290 0 1 {name=l30 lab=NB}
T {a part of 98.57 um so that tt lands on 2.8 us} 3000 300 0 0 0.2 0.2 {}
T {0.5 us, in at LPF0} 0 430 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RA1 w=0.5u l=103.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l31 lab=NB}
C {lab_pin.sym} 0 550 0 1 {name=l32 lab=A1}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RA2 w=0.5u l=103.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 490 0 1 {name=l33 lab=A1}
C {lab_pin.sym} 420 550 0 1 {name=l34 lab=A2}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RAT4 w=0.5u l=103.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 490 0 1 {name=l35 lab=A2}
C {lab_pin.sym} 840 550 0 1 {name=l36 lab=A3}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=RAT2 w=0.5u l=51.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 490 0 1 {name=l37 lab=A3}
C {lab_pin.sym} 1260 550 0 1 {name=l38 lab=A4}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=RAT1 w=0.5u l=25.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 490 0 1 {name=l39 lab=A4}
C {lab_pin.sym} 1680 550 0 1 {name=l40 lab=NA}
T {a part of 25.8 um so that tt lands on 1.3 us} 1740 560 0 0 0.2 0.2 {}
T {time constant select} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=SBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=IN}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=LPF1B}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=NB}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=VSS}
T {with its pmos 1.5 kOhm worst over 0.65 to 2.5 V, under 0.6 % of the 0.8 us string} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=SBP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l45 lab=IN}
C {lab_pin.sym} 400 780 0 0 {name=l46 lab=LPF1}
C {lab_pin.sym} 440 810 0 1 {name=l47 lab=NB}
C {lab_pin.sym} 440 780 0 1 {name=l48 lab=AVDD}
T {twice the nmos width} 480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=SAN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l49 lab=NB}
C {lab_pin.sym} 820 780 0 0 {name=l50 lab=LPF0B}
C {lab_pin.sym} 860 810 0 1 {name=l51 lab=NA}
C {lab_pin.sym} 860 780 0 1 {name=l52 lab=VSS}
T {as the 2.0 us bypass} 900 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=SAP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l53 lab=NB}
C {lab_pin.sym} 1240 780 0 0 {name=l54 lab=LPF0}
C {lab_pin.sym} 1280 810 0 1 {name=l55 lab=NA}
C {lab_pin.sym} 1280 780 0 1 {name=l56 lab=AVDD}
T {twice the nmos width} 1320 820 0 0 0.2 0.2 {}
T {trim, a part in while its bit is high} 0 950 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=ST2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=P2}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=LPFT2B}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=P3}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=VSS}
T {as the select switches, and the two closed at code 100 are in the tuned tt value} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=ST2P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l61 lab=P2}
C {lab_pin.sym} 400 1040 0 0 {name=l62 lab=LPFT2}
C {lab_pin.sym} 440 1070 0 1 {name=l63 lab=P3}
C {lab_pin.sym} 440 1040 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=ST1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l65 lab=P3}
C {lab_pin.sym} 820 1040 0 0 {name=l66 lab=LPFT1B}
C {lab_pin.sym} 860 1070 0 1 {name=l67 lab=P4}
C {lab_pin.sym} 860 1040 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=ST1P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l69 lab=P3}
C {lab_pin.sym} 1240 1040 0 0 {name=l70 lab=LPFT1}
C {lab_pin.sym} 1280 1070 0 1 {name=l71 lab=P4}
C {lab_pin.sym} 1280 1040 0 1 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=ST0N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l73 lab=P4}
C {lab_pin.sym} 1660 1040 0 0 {name=l74 lab=LPFT0B}
C {lab_pin.sym} 1700 1070 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 1700 1040 0 1 {name=l76 lab=VSS}
T {1.5 kOhm worst against a 21.5 kOhm part, so every step rises} 1740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=ST0P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l77 lab=P4}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 lab=LPFT0}
C {lab_pin.sym} 2120 1070 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 2120 1040 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1170 0 0 {name=SBT2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1140 0 1 {name=l81 lab=B4}
C {lab_pin.sym} -20 1170 0 0 {name=l82 lab=LPFT2B}
C {lab_pin.sym} 20 1200 0 1 {name=l83 lab=B6}
C {lab_pin.sym} 20 1170 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1170 0 0 {name=SBT2P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1140 0 1 {name=l85 lab=B4}
C {lab_pin.sym} 400 1170 0 0 {name=l86 lab=LPFT2}
C {lab_pin.sym} 440 1200 0 1 {name=l87 lab=B6}
C {lab_pin.sym} 440 1170 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1170 0 0 {name=SBT1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1140 0 1 {name=l89 lab=B6}
C {lab_pin.sym} 820 1170 0 0 {name=l90 lab=LPFT1B}
C {lab_pin.sym} 860 1200 0 1 {name=l91 lab=B7}
C {lab_pin.sym} 860 1170 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1170 0 0 {name=SBT1P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1140 0 1 {name=l93 lab=B6}
C {lab_pin.sym} 1240 1170 0 0 {name=l94 lab=LPFT1}
C {lab_pin.sym} 1280 1200 0 1 {name=l95 lab=B7}
C {lab_pin.sym} 1280 1170 0 1 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1170 0 0 {name=SBT0N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1140 0 1 {name=l97 lab=B7}
C {lab_pin.sym} 1660 1170 0 0 {name=l98 lab=LPFT0B}
C {lab_pin.sym} 1700 1200 0 1 {name=l99 lab=NB}
C {lab_pin.sym} 1700 1170 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1170 0 0 {name=SBT0P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1140 0 1 {name=l101 lab=B7}
C {lab_pin.sym} 2080 1170 0 0 {name=l102 lab=LPFT0}
C {lab_pin.sym} 2120 1200 0 1 {name=l103 lab=NB}
C {lab_pin.sym} 2120 1170 0 1 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=SAT2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l105 lab=A2}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=LPFT2B}
C {lab_pin.sym} 20 1330 0 1 {name=l107 lab=A3}
C {lab_pin.sym} 20 1300 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=SAT2P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l109 lab=A2}
C {lab_pin.sym} 400 1300 0 0 {name=l110 lab=LPFT2}
C {lab_pin.sym} 440 1330 0 1 {name=l111 lab=A3}
C {lab_pin.sym} 440 1300 0 1 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=SAT1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l113 lab=A3}
C {lab_pin.sym} 820 1300 0 0 {name=l114 lab=LPFT1B}
C {lab_pin.sym} 860 1330 0 1 {name=l115 lab=A4}
C {lab_pin.sym} 860 1300 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=SAT1P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l117 lab=A3}
C {lab_pin.sym} 1240 1300 0 0 {name=l118 lab=LPFT1}
C {lab_pin.sym} 1280 1330 0 1 {name=l119 lab=A4}
C {lab_pin.sym} 1280 1300 0 1 {name=l120 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1300 0 0 {name=SAT0N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l121 lab=A4}
C {lab_pin.sym} 1660 1300 0 0 {name=l122 lab=LPFT0B}
C {lab_pin.sym} 1700 1330 0 1 {name=l123 lab=NA}
C {lab_pin.sym} 1700 1300 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=SAT0P l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l125 lab=A4}
C {lab_pin.sym} 2080 1300 0 0 {name=l126 lab=LPFT0}
C {lab_pin.sym} 2120 1330 0 1 {name=l127 lab=NA}
C {lab_pin.sym} 2120 1300 0 1 {name=l128 lab=AVDD}
T {preset to vref in reset} 0 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1530 0 0 {name=SPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l129 lab=OUT}
C {lab_pin.sym} -20 1530 0 0 {name=l130 lab=RST}
C {lab_pin.sym} 20 1560 0 1 {name=l131 lab=VREF}
C {lab_pin.sym} 20 1530 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1530 0 0 {name=SPP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1500 0 1 {name=l133 lab=OUT}
C {lab_pin.sym} 400 1530 0 0 {name=l134 lab=RSTB}
C {lab_pin.sym} 440 1560 0 1 {name=l135 lab=VREF}
C {lab_pin.sym} 440 1530 0 1 {name=l136 lab=AVDD}
T {minimum switch, low injection} 60 1570 0 0 0.2 0.2 {}
T {twice the nmos width} 480 1570 0 0 0.2 0.2 {}
