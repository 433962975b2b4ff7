v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=DVDD}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {dvdd inverter, hv devices take the 1.08 v input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=ind}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=DVDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=DVDD}
T {second inverter delays the set side to match the reset side} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ind}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ind}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {pull-downs 6x the pull-ups in strength at 1.08 v gate drive} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=M6 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=nt}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=M7 w=0.5u l=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=nt}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=AVDD}
T {weak long cross-coupled pair, ss 1.08 v into 3.6 v still flips} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M8 w=0.5u l=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=nt}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M9 w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=AVDD}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=AVDD}
T {output inverters drive about 20 ff of clock input} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M10 w=0.8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 420 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=M11 w=1.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 780 520 0 0 {name=l42 lab=nt}
C {lab_pin.sym} 820 490 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M12 w=0.8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l45 lab=OUTB}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=nt}
C {lab_pin.sym} 1220 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 0 810 0 1 {name=l50 lab=VSS}
T {wire} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 780 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l51 lab=nt}
C {lab_pin.sym} 400 810 0 1 {name=l52 lab=VSS}
T {wire} 440 820 0 0 0.2 0.2 {}
