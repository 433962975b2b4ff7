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
T {rc low-pass} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=131u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IN}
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
