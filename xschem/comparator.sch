v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=CLK}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=CLKB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=DVDD}
C {opin.sym} -400 -160 0 0 {name=p9 lab=OUTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ib diode, four units of 2.5 ua} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {pmos bias reference, one unit} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {nmos pair tail, three units} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M8 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M9 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=sn}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=M10 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 420 260 0 1 {name=l40 lab=AVDD}
T {pmos pair tail, three units} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=M11 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 820 260 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M12 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l45 lab=sp}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 1220 260 0 1 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M13 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=a}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 1620 290 0 1 {name=l51 lab=sn}
C {lab_pin.sym} 1620 260 0 1 {name=l52 lab=VSS}
T {nmos pair, covers 1.1 v to 2.3 v} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=M14 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=b}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 2020 290 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 2020 260 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 260 0 0 {name=M15 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l57 lab=fp}
C {lab_pin.sym} 2380 260 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 2420 230 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 2420 260 0 1 {name=l60 lab=sp}
T {pmos pair in own well, covers 0.6 v to 1.8 v} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 260 0 0 {name=M16 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l61 lab=fn}
C {lab_pin.sym} 2780 260 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 2820 230 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 2820 260 0 1 {name=l64 lab=sp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M17 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=fp}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=fp}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=VSS}
T {fold the pmos pair currents onto a and b} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M18 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l69 lab=fn}
C {lab_pin.sym} 380 520 0 0 {name=l70 lab=fn}
C {lab_pin.sym} 420 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=M19 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l73 lab=a}
C {lab_pin.sym} 780 520 0 0 {name=l74 lab=fn}
C {lab_pin.sym} 820 550 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M20 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l77 lab=b}
C {lab_pin.sym} 1180 520 0 0 {name=l78 lab=fp}
C {lab_pin.sym} 1220 550 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=M21 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l81 lab=a}
C {lab_pin.sym} 1580 520 0 0 {name=l82 lab=a}
C {lab_pin.sym} 1620 490 0 1 {name=l83 lab=AVDD}
C {lab_pin.sym} 1620 520 0 1 {name=l84 lab=AVDD}
T {diode loads keep a and b low-impedance against latch kickback} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=M22 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l85 lab=b}
C {lab_pin.sym} 1980 520 0 0 {name=l86 lab=b}
C {lab_pin.sym} 2020 490 0 1 {name=l87 lab=AVDD}
C {lab_pin.sym} 2020 520 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 520 0 0 {name=M23 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l89 lab=tl}
C {lab_pin.sym} 2380 520 0 0 {name=l90 lab=CLK}
C {lab_pin.sym} 2420 550 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 520 0 1 {name=l92 lab=VSS}
T {weak tail, slow discharge leaves time to regenerate} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 520 0 0 {name=M24 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l93 lab=xa}
C {lab_pin.sym} 2780 520 0 0 {name=l94 lab=a}
C {lab_pin.sym} 2820 550 0 1 {name=l95 lab=tl}
C {lab_pin.sym} 2820 520 0 1 {name=l96 lab=VSS}
T {latch pair} 2840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M25 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=xb}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=b}
C {lab_pin.sym} 20 810 0 1 {name=l99 lab=tl}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=M26 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l101 lab=oa}
C {lab_pin.sym} 380 780 0 0 {name=l102 lab=ob}
C {lab_pin.sym} 420 810 0 1 {name=l103 lab=xa}
C {lab_pin.sym} 420 780 0 1 {name=l104 lab=VSS}
T {regenerative pair} 440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=M27 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l105 lab=ob}
C {lab_pin.sym} 780 780 0 0 {name=l106 lab=oa}
C {lab_pin.sym} 820 810 0 1 {name=l107 lab=xb}
C {lab_pin.sym} 820 780 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=M28 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l109 lab=oa}
C {lab_pin.sym} 1180 780 0 0 {name=l110 lab=ob}
C {lab_pin.sym} 1220 750 0 1 {name=l111 lab=AVDD}
C {lab_pin.sym} 1220 780 0 1 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=M29 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l113 lab=ob}
C {lab_pin.sym} 1580 780 0 0 {name=l114 lab=oa}
C {lab_pin.sym} 1620 750 0 1 {name=l115 lab=AVDD}
C {lab_pin.sym} 1620 780 0 1 {name=l116 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 780 0 0 {name=M30 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l117 lab=oa}
C {lab_pin.sym} 1980 780 0 0 {name=l118 lab=CLK}
C {lab_pin.sym} 2020 750 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} 2020 780 0 1 {name=l120 lab=AVDD}
T {precharge} 2040 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 780 0 0 {name=M31 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l121 lab=ob}
C {lab_pin.sym} 2380 780 0 0 {name=l122 lab=CLK}
C {lab_pin.sym} 2420 750 0 1 {name=l123 lab=AVDD}
C {lab_pin.sym} 2420 780 0 1 {name=l124 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 780 0 0 {name=M32 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l125 lab=xa}
C {lab_pin.sym} 2780 780 0 0 {name=l126 lab=CLK}
C {lab_pin.sym} 2820 750 0 1 {name=l127 lab=AVDD}
C {lab_pin.sym} 2820 780 0 1 {name=l128 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M33 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l129 lab=xb}
C {lab_pin.sym} -20 1040 0 0 {name=l130 lab=CLK}
C {lab_pin.sym} 20 1010 0 1 {name=l131 lab=AVDD}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=M34 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l133 lab=ra}
C {lab_pin.sym} 380 1040 0 0 {name=l134 lab=oa}
C {lab_pin.sym} 420 1010 0 1 {name=l135 lab=AVDD}
C {lab_pin.sym} 420 1040 0 1 {name=l136 lab=AVDD}
T {buffers} 440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=M35 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l137 lab=ra}
C {lab_pin.sym} 780 1040 0 0 {name=l138 lab=oa}
C {lab_pin.sym} 820 1070 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=M36 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l141 lab=sb}
C {lab_pin.sym} 1180 1040 0 0 {name=l142 lab=ob}
C {lab_pin.sym} 1220 1010 0 1 {name=l143 lab=AVDD}
C {lab_pin.sym} 1220 1040 0 1 {name=l144 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=M37 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l145 lab=sb}
C {lab_pin.sym} 1580 1040 0 0 {name=l146 lab=ob}
C {lab_pin.sym} 1620 1070 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 1040 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1040 0 0 {name=M38 w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l149 lab=q1}
C {lab_pin.sym} 1980 1040 0 0 {name=l150 lab=ra}
C {lab_pin.sym} 2020 1010 0 1 {name=l151 lab=AVDD}
C {lab_pin.sym} 2020 1040 0 1 {name=l152 lab=AVDD}
T {reset side with clear} 2040 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1040 0 0 {name=M39 w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l153 lab=q2}
C {lab_pin.sym} 2380 1040 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 2420 1010 0 1 {name=l155 lab=q1}
C {lab_pin.sym} 2420 1040 0 1 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1040 0 0 {name=M40 w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l157 lab=q}
C {lab_pin.sym} 2780 1040 0 0 {name=l158 lab=clr}
C {lab_pin.sym} 2820 1010 0 1 {name=l159 lab=q2}
C {lab_pin.sym} 2820 1040 0 1 {name=l160 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M41 w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l161 lab=q}
C {lab_pin.sym} -20 1300 0 0 {name=l162 lab=CLKB}
C {lab_pin.sym} 20 1270 0 1 {name=l163 lab=q2}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=M42 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l165 lab=q}
C {lab_pin.sym} 380 1300 0 0 {name=l166 lab=ra}
C {lab_pin.sym} 420 1330 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 420 1300 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M43 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l169 lab=q}
C {lab_pin.sym} 780 1300 0 0 {name=l170 lab=qb}
C {lab_pin.sym} 820 1330 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M44 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l173 lab=q}
C {lab_pin.sym} 1180 1300 0 0 {name=l174 lab=clr}
C {lab_pin.sym} 1220 1330 0 1 {name=l175 lab=c1}
C {lab_pin.sym} 1220 1300 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=M45 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l177 lab=c1}
C {lab_pin.sym} 1580 1300 0 0 {name=l178 lab=CLKB}
C {lab_pin.sym} 1620 1330 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=M46 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l181 lab=s2}
C {lab_pin.sym} 1980 1300 0 0 {name=l182 lab=sb}
C {lab_pin.sym} 2020 1270 0 1 {name=l183 lab=AVDD}
C {lab_pin.sym} 2020 1300 0 1 {name=l184 lab=AVDD}
T {set side, nor2} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1300 0 0 {name=M47 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1330 0 1 {name=l185 lab=qb}
C {lab_pin.sym} 2380 1300 0 0 {name=l186 lab=q}
C {lab_pin.sym} 2420 1270 0 1 {name=l187 lab=s2}
C {lab_pin.sym} 2420 1300 0 1 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1300 0 0 {name=M48 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l189 lab=qb}
C {lab_pin.sym} 2780 1300 0 0 {name=l190 lab=sb}
C {lab_pin.sym} 2820 1330 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2820 1300 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=M49 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l193 lab=qb}
C {lab_pin.sym} -20 1560 0 0 {name=l194 lab=q}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=M50 w=0.6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l197 lab=t}
C {lab_pin.sym} 380 1560 0 0 {name=l198 lab=pb}
C {lab_pin.sym} 420 1530 0 1 {name=l199 lab=AVDD}
C {lab_pin.sym} 420 1560 0 1 {name=l200 lab=AVDD}
T {about 0.3 ua, clears the latch about 200 ns after the last strobe} 440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=M51 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l201 lab=t}
C {lab_pin.sym} 780 1560 0 0 {name=l202 lab=CLK}
C {lab_pin.sym} 820 1590 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 820 1560 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1560 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l205 lab=t}
C {lab_pin.sym} 1200 1590 0 1 {name=l206 lab=VSS}
T {timer capacitor} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=M53 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l207 lab=OUTL}
C {lab_pin.sym} 1580 1560 0 0 {name=l208 lab=qb}
C {lab_pin.sym} 1620 1530 0 1 {name=l209 lab=DVDD}
C {lab_pin.sym} 1620 1560 0 1 {name=l210 lab=DVDD}
T {down shift, hv inverter on dvdd takes an avdd-level gate} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=M54 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l211 lab=OUTL}
C {lab_pin.sym} 1980 1560 0 0 {name=l212 lab=qb}
C {lab_pin.sym} 2020 1590 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 2020 1560 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1560 0 0 {name=C55 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1530 0 1 {name=l215 lab=a}
C {lab_pin.sym} 2400 1590 0 1 {name=l216 lab=VSS}
T {wire} 2440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1560 0 0 {name=C56 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 1530 0 1 {name=l217 lab=b}
C {lab_pin.sym} 2800 1590 0 1 {name=l218 lab=VSS}
T {wire} 2840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C57 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l219 lab=oa}
C {lab_pin.sym} 0 1850 0 1 {name=l220 lab=VSS}
T {wire} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1820 0 0 {name=C58 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1790 0 1 {name=l221 lab=ob}
C {lab_pin.sym} 400 1850 0 1 {name=l222 lab=VSS}
T {wire} 440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1820 0 0 {name=C59 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l223 lab=OUTL}
C {lab_pin.sym} 800 1850 0 1 {name=l224 lab=VSS}
T {wire} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1820 0 0 {name=M60 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l225 lab=tb}
C {lab_pin.sym} 1180 1820 0 0 {name=l226 lab=t}
C {lab_pin.sym} 1220 1790 0 1 {name=l227 lab=AVDD}
C {lab_pin.sym} 1220 1820 0 1 {name=l228 lab=AVDD}
T {fast pull-up releases the clear at the first strobe} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1820 0 0 {name=M61 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l229 lab=tb}
C {lab_pin.sym} 1580 1820 0 0 {name=l230 lab=t}
C {lab_pin.sym} 1620 1850 0 1 {name=l231 lab=ts}
C {lab_pin.sym} 1620 1820 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=M64 w=0.6u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l241 lab=ts}
C {lab_pin.sym} -20 2080 0 0 {name=l242 lab=IB}
C {lab_pin.sym} 20 2110 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l244 lab=VSS}
T {starved pull-down, under 1 ua while t rises slowly} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1820 0 0 {name=M62 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 1 {name=l233 lab=clr}
C {lab_pin.sym} 1980 1820 0 0 {name=l234 lab=tb}
C {lab_pin.sym} 2020 1790 0 1 {name=l235 lab=AVDD}
C {lab_pin.sym} 2020 1820 0 1 {name=l236 lab=AVDD}
T {clear inverter} 2040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1820 0 0 {name=M63 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l237 lab=clr}
C {lab_pin.sym} 2380 1820 0 0 {name=l238 lab=tb}
C {lab_pin.sym} 2420 1850 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2420 1820 0 1 {name=l240 lab=VSS}
