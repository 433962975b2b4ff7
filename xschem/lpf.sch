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
T {rc low-pass} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=131u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=NA}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=R1}
T {4 x 66.7 kOhm, tau = R (Clpf + 2 pF) = 0.8 us} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2 w=0.5u l=131u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=R1}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=R2}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3 w=0.5u l=131u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=R2}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=R3}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R4 w=0.5u l=131u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=R3}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CLPF model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 1680 30 0 1 {name=l10 lab=VSS}
T {1 pF, the cds input adds 2 pF} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 2100 30 0 1 {name=l12 lab=VSS}
T {OUT routing} 2160 40 0 0 0.2 0.2 {}
T {time constant select} 0 170 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RB1 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=IN}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=B1}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RB2 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=B1}
C {lab_pin.sym} 420 290 0 1 {name=l16 lab=B2}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=RB3 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 230 0 1 {name=l17 lab=B2}
C {lab_pin.sym} 840 290 0 1 {name=l18 lab=B3}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RB4 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 230 0 1 {name=l19 lab=B3}
C {lab_pin.sym} 1260 290 0 1 {name=l20 lab=B4}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=RB5 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 1 {name=l21 lab=B4}
C {lab_pin.sym} 1680 290 0 1 {name=l22 lab=B5}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=RB6 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l23 lab=B5}
C {lab_pin.sym} 2100 290 0 1 {name=l24 lab=B6}
C {sg13g2_pr/rppd.sym} 2520 260 0 0 {name=RB7 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 230 0 1 {name=l25 lab=B6}
C {lab_pin.sym} 2520 290 0 1 {name=l26 lab=B7}
C {sg13g2_pr/rppd.sym} 2940 260 0 0 {name=RB8 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 230 0 1 {name=l27 lab=B7}
C {lab_pin.sym} 2940 290 0 1 {name=l28 lab=B8}
C {sg13g2_pr/rppd.sym} 3360 260 0 0 {name=RB9 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 230 0 1 {name=l29 lab=B8}
C {lab_pin.sym} 3360 290 0 1 {name=l30 lab=B9}
C {sg13g2_pr/rppd.sym} 3780 260 0 0 {name=RB10 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 230 0 1 {name=l31 lab=B9}
C {lab_pin.sym} 3780 290 0 1 {name=l32 lab=NB}
T {2.0 us in at LPF1, 125 um so that tt lands on 2.8 us with the string's own capacitance} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RA1 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 0 550 0 1 {name=l34 lab=A1}
T {0.5 us in at LPF0, 105 um so that tt lands on 1.3 us} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RA2 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 490 0 1 {name=l35 lab=A1}
C {lab_pin.sym} 420 550 0 1 {name=l36 lab=A2}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RA3 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 490 0 1 {name=l37 lab=A2}
C {lab_pin.sym} 840 550 0 1 {name=l38 lab=NA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=SBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l39 lab=IN}
C {lab_pin.sym} -20 780 0 0 {name=l40 lab=LPF1B}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=NB}
C {lab_pin.sym} 20 780 0 1 {name=l42 lab=VSS}
T {with its pmos 1.5 kOhm worst over 0.65 to 2.5 V, under 0.6 % of the 0.8 us resistor} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=SBP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l43 lab=IN}
C {lab_pin.sym} 400 780 0 0 {name=l44 lab=LPF1}
C {lab_pin.sym} 440 810 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 440 780 0 1 {name=l46 lab=AVDD}
T {twice the nmos width} 480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=SAN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l47 lab=NB}
C {lab_pin.sym} 820 780 0 0 {name=l48 lab=LPF0B}
C {lab_pin.sym} 860 810 0 1 {name=l49 lab=NA}
C {lab_pin.sym} 860 780 0 1 {name=l50 lab=VSS}
T {as the 2.0 us bypass} 900 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=SAP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 1240 780 0 0 {name=l52 lab=LPF0}
C {lab_pin.sym} 1280 810 0 1 {name=l53 lab=NA}
C {lab_pin.sym} 1280 780 0 1 {name=l54 lab=AVDD}
T {twice the nmos width} 1320 820 0 0 0.2 0.2 {}
T {preset to vref in reset} 0 950 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=SPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} -20 1040 0 0 {name=l56 lab=RST}
C {lab_pin.sym} 20 1070 0 1 {name=l57 lab=VREF}
C {lab_pin.sym} 20 1040 0 1 {name=l58 lab=VSS}
T {minimum switch, low injection} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=SPP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 400 1040 0 0 {name=l60 lab=RSTB}
C {lab_pin.sym} 440 1070 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 440 1040 0 1 {name=l62 lab=AVDD}
T {twice the nmos width} 480 1080 0 0 0.2 0.2 {}
