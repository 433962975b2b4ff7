v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -510 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=SUM}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VREF}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=S1}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=S1B}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=SIN}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=SINB}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=CDSEN0}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=CDSEN1}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=CDSEN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, two tail units at 5 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MT l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {tail 20 uA, four units} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M1 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=SUM}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {input pair, gm/id near 12 for gm 120 uS} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M2 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=O1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=AVDD}
T {load, long for gain, vsg 1.1 V keeps m1 saturated at 3.0 V} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=O1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M6 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=O1}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=AVDD}
T {second stage 60 uA, short l keeps o1 light} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 220 0 0 {name=M7 l=2u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=VSS}
T {sink, twelve tail units} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=RZ w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 190 0 1 {name=l33 lab=O1}
C {lab_pin.sym} 640 250 0 1 {name=l34 lab=CZ}
T {nulling resistor 6.4k, lhp zero for margin} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 220 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 190 0 1 {name=l35 lab=CZ}
C {lab_pin.sym} 960 250 0 1 {name=l36 lab=OUT}
T {miller cap, ugf near 12 MHz in s1} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=MSN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l37 lab=IN}
C {lab_pin.sym} 1260 220 0 0 {name=l38 lab=SIN}
C {lab_pin.sym} 1300 250 0 1 {name=l39 lab=X}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=VSS}
T {small, its charge moves with vin} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 220 0 0 {name=MSP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l41 lab=IN}
C {lab_pin.sym} 1580 220 0 0 {name=l42 lab=SINB}
C {lab_pin.sym} 1620 190 0 1 {name=l43 lab=X}
C {lab_pin.sym} 1620 220 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l45 lab=SUM}
C {lab_pin.sym} 0 470 0 1 {name=l46 lab=X}
T {c1, eight 250 fF units} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=C1_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l47 lab=SUM}
C {lab_pin.sym} 320 470 0 1 {name=l48 lab=X}
C {sg13g2_pr/cap_cmim.sym} 640 440 0 0 {name=C1_2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l49 lab=SUM}
C {lab_pin.sym} 640 470 0 1 {name=l50 lab=X}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=C1_3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l51 lab=SUM}
C {lab_pin.sym} 960 470 0 1 {name=l52 lab=X}
C {sg13g2_pr/cap_cmim.sym} 1280 440 0 0 {name=C1_4 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l53 lab=SUM}
C {lab_pin.sym} 1280 470 0 1 {name=l54 lab=X}
C {sg13g2_pr/cap_cmim.sym} 1600 440 0 0 {name=C1_5 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l55 lab=SUM}
C {lab_pin.sym} 1600 470 0 1 {name=l56 lab=X}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1_6 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l57 lab=SUM}
C {lab_pin.sym} 0 690 0 1 {name=l58 lab=X}
C {sg13g2_pr/cap_cmim.sym} 320 660 0 0 {name=C1_7 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l59 lab=SUM}
C {lab_pin.sym} 320 690 0 1 {name=l60 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 660 0 0 {name=MRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 620 660 0 0 {name=l62 lab=S1}
C {lab_pin.sym} 660 690 0 1 {name=l63 lab=SUM}
C {lab_pin.sym} 660 660 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=MRP l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l65 lab=FB}
C {lab_pin.sym} 940 660 0 0 {name=l66 lab=S1B}
C {lab_pin.sym} 980 630 0 1 {name=l67 lab=SUM}
C {lab_pin.sym} 980 660 0 1 {name=l68 lab=AVDD}
T {pmos carries at 2.2 V, ron near 3k against 1 pF on sum} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 660 0 0 {name=C2F model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l69 lab=SUM}
C {lab_pin.sym} 1280 690 0 1 {name=l70 lab=FB}
T {c2 fixed unit} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 660 0 0 {name=C20_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 630 0 1 {name=l71 lab=SUM}
C {lab_pin.sym} 1600 690 0 1 {name=l72 lab=P0}
T {bit 0, one unit} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=ME0N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l73 lab=FB}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=CDSEN0}
C {lab_pin.sym} 20 910 0 1 {name=l75 lab=P0}
C {lab_pin.sym} 20 880 0 1 {name=l76 lab=VSS}
T {static, ron zero far above ugf} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 880 0 0 {name=ME0P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 300 880 0 0 {name=l78 lab=ENB0}
C {lab_pin.sym} 340 850 0 1 {name=l79 lab=P0}
C {lab_pin.sym} 340 880 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 880 0 0 {name=MD0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 910 0 1 {name=l81 lab=SUM}
C {lab_pin.sym} 620 880 0 0 {name=l82 lab=CDSEN0}
C {lab_pin.sym} 660 850 0 1 {name=l83 lab=P0}
C {lab_pin.sym} 660 880 0 1 {name=l84 lab=AVDD}
T {off bank plate to sum, no floating node} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 880 0 0 {name=MI0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l85 lab=ENB0}
C {lab_pin.sym} 940 880 0 0 {name=l86 lab=CDSEN0}
C {lab_pin.sym} 980 910 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l88 lab=VSS}
T {enable inverter, minimum size} 1000 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 880 0 0 {name=MI0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 910 0 1 {name=l89 lab=ENB0}
C {lab_pin.sym} 1260 880 0 0 {name=l90 lab=CDSEN0}
C {lab_pin.sym} 1300 850 0 1 {name=l91 lab=AVDD}
C {lab_pin.sym} 1300 880 0 1 {name=l92 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=C21_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 850 0 1 {name=l93 lab=SUM}
C {lab_pin.sym} 1600 910 0 1 {name=l94 lab=P1}
T {bit 1, 2 units} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C21_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l95 lab=SUM}
C {lab_pin.sym} 0 1130 0 1 {name=l96 lab=P1}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1100 0 0 {name=ME1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l97 lab=FB}
C {lab_pin.sym} 300 1100 0 0 {name=l98 lab=CDSEN1}
C {lab_pin.sym} 340 1130 0 1 {name=l99 lab=P1}
C {lab_pin.sym} 340 1100 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1100 0 0 {name=ME1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1130 0 1 {name=l101 lab=FB}
C {lab_pin.sym} 620 1100 0 0 {name=l102 lab=ENB1}
C {lab_pin.sym} 660 1070 0 1 {name=l103 lab=P1}
C {lab_pin.sym} 660 1100 0 1 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1100 0 0 {name=MD1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 1 {name=l105 lab=SUM}
C {lab_pin.sym} 940 1100 0 0 {name=l106 lab=CDSEN1}
C {lab_pin.sym} 980 1070 0 1 {name=l107 lab=P1}
C {lab_pin.sym} 980 1100 0 1 {name=l108 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1100 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l109 lab=ENB1}
C {lab_pin.sym} 1260 1100 0 0 {name=l110 lab=CDSEN1}
C {lab_pin.sym} 1300 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1100 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l113 lab=ENB1}
C {lab_pin.sym} 1580 1100 0 0 {name=l114 lab=CDSEN1}
C {lab_pin.sym} 1620 1070 0 1 {name=l115 lab=AVDD}
C {lab_pin.sym} 1620 1100 0 1 {name=l116 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=C22_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l117 lab=SUM}
C {lab_pin.sym} 0 1350 0 1 {name=l118 lab=P2}
T {bit 2, 4 units} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1320 0 0 {name=C22_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l119 lab=SUM}
C {lab_pin.sym} 320 1350 0 1 {name=l120 lab=P2}
C {sg13g2_pr/cap_cmim.sym} 640 1320 0 0 {name=C22_2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1290 0 1 {name=l121 lab=SUM}
C {lab_pin.sym} 640 1350 0 1 {name=l122 lab=P2}
C {sg13g2_pr/cap_cmim.sym} 960 1320 0 0 {name=C22_3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1290 0 1 {name=l123 lab=SUM}
C {lab_pin.sym} 960 1350 0 1 {name=l124 lab=P2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1320 0 0 {name=ME2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l125 lab=FB}
C {lab_pin.sym} 1260 1320 0 0 {name=l126 lab=CDSEN2}
C {lab_pin.sym} 1300 1350 0 1 {name=l127 lab=P2}
C {lab_pin.sym} 1300 1320 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1320 0 0 {name=ME2P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=l129 lab=FB}
C {lab_pin.sym} 1580 1320 0 0 {name=l130 lab=ENB2}
C {lab_pin.sym} 1620 1290 0 1 {name=l131 lab=P2}
C {lab_pin.sym} 1620 1320 0 1 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MD2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l133 lab=SUM}
C {lab_pin.sym} -20 1540 0 0 {name=l134 lab=CDSEN2}
C {lab_pin.sym} 20 1510 0 1 {name=l135 lab=P2}
C {lab_pin.sym} 20 1540 0 1 {name=l136 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1540 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 1 {name=l137 lab=ENB2}
C {lab_pin.sym} 300 1540 0 0 {name=l138 lab=CDSEN2}
C {lab_pin.sym} 340 1570 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 340 1540 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1540 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l141 lab=ENB2}
C {lab_pin.sym} 620 1540 0 0 {name=l142 lab=CDSEN2}
C {lab_pin.sym} 660 1510 0 1 {name=l143 lab=AVDD}
C {lab_pin.sym} 660 1540 0 1 {name=l144 lab=AVDD}
