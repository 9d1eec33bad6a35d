v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INV_RA_X1    Y = !A, pass pair and version A restoring inverter} 0 -260 0 0 0.4 0.4 {}
T {input inverter} 0 -200 0 0 0.3 0.3 {}
T {pass pair from the rails} 260 -200 0 0 0.3 0.3 {}
T {restoring inverter and keeper} 560 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} -60 60 0 0 {name=p2 lab=Y}
C {iopin.sym} -120 120 0 1 {name=p3 lab=VDD}
C {iopin.sym} -120 160 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=MP1 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -110 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l4 lab=AN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MN1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 80 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 50 0 1 {name=l6 lab=AN}
C {lab_pin.sym} 120 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 110 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -80 0 0 {name=MNH l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=A}
C {lab_pin.sym} 360 -110 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 360 -80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 360 -50 0 1 {name=l12 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 80 0 0 {name=MNL l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 0 {name=l13 lab=AN}
C {lab_pin.sym} 360 50 0 1 {name=l14 lab=X}
C {lab_pin.sym} 360 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 110 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -80 0 0 {name=MP2 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l17 lab=X}
C {lab_pin.sym} 620 -110 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -50 0 1 {name=l20 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MN2 l=0.45u w=0.80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=l21 lab=X}
C {lab_pin.sym} 620 50 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 620 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 110 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -80 0 0 {name=MPK l=1.00u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 860 -110 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 860 -80 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 860 -50 0 1 {name=l28 lab=X}
