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
T {dvdd inverter as in ls_up, a few ff on the pin} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {pull-downs hold 0.1 v against a fully-on pull-up at ss -20 c, 1.08 v into 3.6 v} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 260 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 420 290 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=M5 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 780 260 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 820 230 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 820 260 0 1 {name=l20 lab=AVDD}
T {long pull-ups, settling into the switch gates takes tens of ns, well inside reset} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M6 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l21 lab=OUTB}
C {lab_pin.sym} 1180 260 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 1220 230 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 1220 260 0 1 {name=l24 lab=AVDD}
