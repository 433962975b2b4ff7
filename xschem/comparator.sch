v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VCDS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VRAMP}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=AZ}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=AZB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=CLK}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=CLKB}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=CLR}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=IB}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=DVDD}
C {opin.sym} -400 -70 0 0 {name=p12 lab=OUTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ib diode, four units of 2.5 ua} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB5 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {pmos reference, one unit} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MB6 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MB7 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=vr}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=AVDD}
T {2.5 ua into the reference stack} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MR1 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=vr}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=vr}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vm}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
T {two diodes put vr near 1.5 v, mid-way in the swing of x} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MR2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=vm}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=vm}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MT1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=st}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 420 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l40 lab=VSS}
T {tail 7.5 ua, three units} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MT2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=st}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 820 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 260 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MT3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=st}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1220 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=d}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=vr}
C {lab_pin.sym} 1620 290 0 1 {name=l51 lab=st}
C {lab_pin.sym} 1620 260 0 1 {name=l52 lab=VSS}
T {pair at gm/id 15, short for a fast output, offset stored on x} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=M2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=o}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=X}
C {lab_pin.sym} 2020 290 0 1 {name=l55 lab=st}
C {lab_pin.sym} 2020 260 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 260 0 0 {name=M3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 2380 260 0 0 {name=l58 lab=d}
C {lab_pin.sym} 2420 290 0 1 {name=l59 lab=d}
C {lab_pin.sym} 2420 260 0 1 {name=l60 lab=AVDD}
T {mirror, gain near 45 set by the pair} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 260 0 0 {name=M4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 2780 260 0 0 {name=l62 lab=d}
C {lab_pin.sym} 2820 290 0 1 {name=l63 lab=o}
C {lab_pin.sym} 2820 260 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MS1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=s2}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=VSS}
T {tail 5 ua, two units} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MS2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l69 lab=s2}
C {lab_pin.sym} 380 520 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 420 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MS3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l73 lab=a}
C {lab_pin.sym} 780 520 0 0 {name=l74 lab=o}
C {lab_pin.sym} 820 550 0 1 {name=l75 lab=s2}
C {lab_pin.sym} 820 520 0 1 {name=l76 lab=VSS}
T {pair, small to keep o light} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MS4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l77 lab=b}
C {lab_pin.sym} 1180 520 0 0 {name=l78 lab=vr}
C {lab_pin.sym} 1220 550 0 1 {name=l79 lab=s2}
C {lab_pin.sym} 1220 520 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MS5 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} 1580 520 0 0 {name=l82 lab=a}
C {lab_pin.sym} 1620 550 0 1 {name=l83 lab=a}
C {lab_pin.sym} 1620 520 0 1 {name=l84 lab=AVDD}
T {diode loads, gain near 4} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=MS6 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 1980 520 0 0 {name=l86 lab=b}
C {lab_pin.sym} 2020 550 0 1 {name=l87 lab=b}
C {lab_pin.sym} 2020 520 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 520 0 0 {name=MZ1 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l89 lab=X}
C {lab_pin.sym} 2380 520 0 0 {name=l90 lab=AZ}
C {lab_pin.sym} 2420 550 0 1 {name=l91 lab=o}
C {lab_pin.sym} 2420 520 0 1 {name=l92 lab=VSS}
T {az switch, closes the follower loop} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 520 0 0 {name=MZ2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l93 lab=X}
C {lab_pin.sym} 2780 520 0 0 {name=l94 lab=AZB}
C {lab_pin.sym} 2820 550 0 1 {name=l95 lab=X}
C {lab_pin.sym} 2820 520 0 1 {name=l96 lab=VSS}
T {half-size dummy takes back the channel charge} 2840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CA0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l97 lab=X}
C {lab_pin.sym} 0 810 0 1 {name=l98 lab=VCDS}
T {ca, eight 55 ff units, kt/c at 85 c 0.155 mv referred to the ramp} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=CA1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l99 lab=X}
C {lab_pin.sym} 400 810 0 1 {name=l100 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 800 780 0 0 {name=CA2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l101 lab=X}
C {lab_pin.sym} 800 810 0 1 {name=l102 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CA3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l103 lab=X}
C {lab_pin.sym} 1200 810 0 1 {name=l104 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=CA4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 1 {name=l105 lab=X}
C {lab_pin.sym} 1600 810 0 1 {name=l106 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 2000 780 0 0 {name=CA5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 1 {name=l107 lab=X}
C {lab_pin.sym} 2000 810 0 1 {name=l108 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 2400 780 0 0 {name=CA6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 750 0 1 {name=l109 lab=X}
C {lab_pin.sym} 2400 810 0 1 {name=l110 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 2800 780 0 0 {name=CA7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 750 0 1 {name=l111 lab=X}
C {lab_pin.sym} 2800 810 0 1 {name=l112 lab=VCDS}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CB0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l113 lab=X}
C {lab_pin.sym} 0 1070 0 1 {name=l114 lab=VRAMP}
T {cb, eight units, equal to ca} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CB1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l115 lab=X}
C {lab_pin.sym} 400 1070 0 1 {name=l116 lab=VRAMP}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=CB2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 1 {name=l117 lab=X}
C {lab_pin.sym} 800 1070 0 1 {name=l118 lab=VRAMP}
C {sg13g2_pr/cap_cmim.sym} 1200 1040 0 0 {name=CB3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 1 {name=l119 lab=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l120 lab=VRAMP}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=CB4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 1 {name=l121 lab=X}
C {lab_pin.sym} 1600 1070 0 1 {name=l122 lab=VRAMP}
C {sg13g2_pr/cap_cmim.sym} 2000 1040 0 0 {name=CB5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 1 {name=l123 lab=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l124 lab=VRAMP}
C {sg13g2_pr/cap_cmim.sym} 2400 1040 0 0 {name=CB6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 1 {name=l125 lab=X}
C {lab_pin.sym} 2400 1070 0 1 {name=l126 lab=VRAMP}
C {sg13g2_pr/cap_cmim.sym} 2800 1040 0 0 {name=CB7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1010 0 1 {name=l127 lab=X}
C {lab_pin.sym} 2800 1070 0 1 {name=l128 lab=VRAMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=ML1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l129 lab=tl}
C {lab_pin.sym} -20 1300 0 0 {name=l130 lab=CLK}
C {lab_pin.sym} 20 1330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l132 lab=VSS}
T {latch tail} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=ML2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l133 lab=xa}
C {lab_pin.sym} 380 1300 0 0 {name=l134 lab=b}
C {lab_pin.sym} 420 1330 0 1 {name=l135 lab=tl}
C {lab_pin.sym} 420 1300 0 1 {name=l136 lab=VSS}
T {latch input, b above a before the trip} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=ML3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l137 lab=xb}
C {lab_pin.sym} 780 1300 0 0 {name=l138 lab=a}
C {lab_pin.sym} 820 1330 0 1 {name=l139 lab=tl}
C {lab_pin.sym} 820 1300 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=ML4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l141 lab=oa}
C {lab_pin.sym} 1180 1300 0 0 {name=l142 lab=ob}
C {lab_pin.sym} 1220 1330 0 1 {name=l143 lab=xa}
C {lab_pin.sym} 1220 1300 0 1 {name=l144 lab=VSS}
T {regenerative pair} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=ML5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l145 lab=ob}
C {lab_pin.sym} 1580 1300 0 0 {name=l146 lab=oa}
C {lab_pin.sym} 1620 1330 0 1 {name=l147 lab=xb}
C {lab_pin.sym} 1620 1300 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=ML6 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l149 lab=AVDD}
C {lab_pin.sym} 1980 1300 0 0 {name=l150 lab=ob}
C {lab_pin.sym} 2020 1330 0 1 {name=l151 lab=oa}
C {lab_pin.sym} 2020 1300 0 1 {name=l152 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1300 0 0 {name=ML7 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l153 lab=AVDD}
C {lab_pin.sym} 2380 1300 0 0 {name=l154 lab=oa}
C {lab_pin.sym} 2420 1330 0 1 {name=l155 lab=ob}
C {lab_pin.sym} 2420 1300 0 1 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1300 0 0 {name=ML8 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l157 lab=AVDD}
C {lab_pin.sym} 2780 1300 0 0 {name=l158 lab=CLK}
C {lab_pin.sym} 2820 1330 0 1 {name=l159 lab=oa}
C {lab_pin.sym} 2820 1300 0 1 {name=l160 lab=AVDD}
T {precharge} 2840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=ML9 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l161 lab=AVDD}
C {lab_pin.sym} -20 1560 0 0 {name=l162 lab=CLK}
C {lab_pin.sym} 20 1590 0 1 {name=l163 lab=ob}
C {lab_pin.sym} 20 1560 0 1 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=ML10 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l165 lab=AVDD}
C {lab_pin.sym} 380 1560 0 0 {name=l166 lab=CLK}
C {lab_pin.sym} 420 1590 0 1 {name=l167 lab=xa}
C {lab_pin.sym} 420 1560 0 1 {name=l168 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=ML11 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l169 lab=AVDD}
C {lab_pin.sym} 780 1560 0 0 {name=l170 lab=CLK}
C {lab_pin.sym} 820 1590 0 1 {name=l171 lab=xb}
C {lab_pin.sym} 820 1560 0 1 {name=l172 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MI1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l173 lab=AVDD}
C {lab_pin.sym} 1180 1560 0 0 {name=l174 lab=ob}
C {lab_pin.sym} 1220 1590 0 1 {name=l175 lab=set}
C {lab_pin.sym} 1220 1560 0 1 {name=l176 lab=AVDD}
T {set inverter} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MI2 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l177 lab=set}
C {lab_pin.sym} 1580 1560 0 0 {name=l178 lab=ob}
C {lab_pin.sym} 1620 1590 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 1560 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1560 0 0 {name=MI3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l181 lab=AVDD}
C {lab_pin.sym} 1980 1560 0 0 {name=l182 lab=oa}
C {lab_pin.sym} 2020 1590 0 1 {name=l183 lab=dum}
C {lab_pin.sym} 2020 1560 0 1 {name=l184 lab=AVDD}
T {dummy inverter} 2040 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1560 0 0 {name=MI4 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l185 lab=dum}
C {lab_pin.sym} 2380 1560 0 0 {name=l186 lab=oa}
C {lab_pin.sym} 2420 1590 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2420 1560 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1560 0 0 {name=MH1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l189 lab=AVDD}
C {lab_pin.sym} 2780 1560 0 0 {name=l190 lab=CLR}
C {lab_pin.sym} 2820 1590 0 1 {name=l191 lab=h1}
C {lab_pin.sym} 2820 1560 0 1 {name=l192 lab=AVDD}
T {q = nor(clr, qb)} 2840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MH2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l193 lab=h1}
C {lab_pin.sym} -20 1820 0 0 {name=l194 lab=qb}
C {lab_pin.sym} 20 1850 0 1 {name=l195 lab=q}
C {lab_pin.sym} 20 1820 0 1 {name=l196 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1820 0 0 {name=MH3 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l197 lab=q}
C {lab_pin.sym} 380 1820 0 0 {name=l198 lab=CLR}
C {lab_pin.sym} 420 1850 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 420 1820 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1820 0 0 {name=MH4 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l201 lab=q}
C {lab_pin.sym} 780 1820 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 820 1850 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 820 1820 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1820 0 0 {name=MH5 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l205 lab=AVDD}
C {lab_pin.sym} 1180 1820 0 0 {name=l206 lab=set}
C {lab_pin.sym} 1220 1850 0 1 {name=l207 lab=h2}
C {lab_pin.sym} 1220 1820 0 1 {name=l208 lab=AVDD}
T {qb = nor(set, q)} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1820 0 0 {name=MH6 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l209 lab=h2}
C {lab_pin.sym} 1580 1820 0 0 {name=l210 lab=q}
C {lab_pin.sym} 1620 1850 0 1 {name=l211 lab=qb}
C {lab_pin.sym} 1620 1820 0 1 {name=l212 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1820 0 0 {name=MH7 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 1 {name=l213 lab=qb}
C {lab_pin.sym} 1980 1820 0 0 {name=l214 lab=set}
C {lab_pin.sym} 2020 1850 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2020 1820 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1820 0 0 {name=MH8 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l217 lab=qb}
C {lab_pin.sym} 2380 1820 0 0 {name=l218 lab=q}
C {lab_pin.sym} 2420 1850 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2420 1820 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1820 0 0 {name=MH9 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 1 {name=l221 lab=AVDD}
C {lab_pin.sym} 2780 1820 0 0 {name=l222 lab=q}
C {lab_pin.sym} 2820 1850 0 1 {name=l223 lab=qn}
C {lab_pin.sym} 2820 1820 0 1 {name=l224 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MH10 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l225 lab=qn}
C {lab_pin.sym} -20 2080 0 0 {name=l226 lab=q}
C {lab_pin.sym} 20 2110 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2080 0 0 {name=MO1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l229 lab=DVDD}
C {lab_pin.sym} 380 2080 0 0 {name=l230 lab=qn}
C {lab_pin.sym} 420 2110 0 1 {name=l231 lab=OUTL}
C {lab_pin.sym} 420 2080 0 1 {name=l232 lab=DVDD}
T {pull-up sized for 1.08 v gate drive at ss cold} 440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=MO2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l233 lab=OUTL}
C {lab_pin.sym} 780 2080 0 0 {name=l234 lab=qn}
C {lab_pin.sym} 820 2110 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 820 2080 0 1 {name=l236 lab=VSS}
